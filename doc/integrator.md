# Integrator, bias and reference

The integrator is a PMOS differential pair whose drain currents charge two grounded capacitors for one UI. The tail is split into two halves, one for each source, and a resistor between the two sources degenerates the pair. Each tail half has a PMOS switch driven by win_b, so the pair conducts only while win_b is low. Two NMOS switches driven by dump reset the outputs to 0 V, and between window and dump the outputs hold. The dq device drains into outn, so dq above vref makes outp rise faster. The held outp less outn is Gm·T/C times the window average of dq less vref, which is the matched filter of "A CMOS Interface Circuit for Detection of 1.2Gb/s RZ Data" (integrate, hold and dump) with a hold made by switching the tail.

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 0.7 V core supply |
| dq, vref | input | pad and reference, gates of the pair |
| win_b | input | integrates while low |
| dump | input | outputs reset to 0 V while high |
| half | input | high at 6.4 Gb/s, adds equal capacitance on each output |
| pbias | input | tail bias from bias_gen |
| outp, outn | output | held difference to the slicer |

## Sizes

| device | size | reason |
|---|---|---|
| tail halves | pmos_lvt l=40n, 2 fins | 1:1 with the bias_gen diode, 7 uA each at tt, long for output resistance |
| window switches | pmos_lvt, 2 fins | about 30 mV drop |
| input pair | pmos_lvt l=30n, 2 fins | 3.5 uA a fin, gm/ID about 13 |
| degeneration | 35 kohm times rscale | 1 + gm·R/2 about 2.6, Gm about 36 uS |
| integrating capacitance | nmos_slvt 56 fins, gate at vdd | 3.7 fF in inversion at tt |
| dump switches | nmos_lvt, 6 fins | 0.2 V to under 1 mV in half a UI |
| half rate capacitance | nmos_slvt 70 fins behind a 3-fin switch | main capacitance plus slicer, wire and drains |

The integrating capacitance is the gate of an inverted NMOS rather than an ideal capacitor. Its capacitance a fin is 0.066 fF at tt, 0.055 fF at ss and 0.082 fF at ff (a DC sweep of CGG), so it moves against rscale, and Gm·T/C with a heavily degenerated pair stays nearly flat over the three corners. With ideal R and C the gain would move as 1/(rscale·cscale), 2.25 to 1. The cancellation depends on the corner file pairing slow devices with high passives. A corner with slow devices and low passives would not cancel. The capacitance falls by about 10 % from 0 V to 0.3 V, which expands the transfer slightly. The slicer's input is estimated at 0.5 fF of PMOS gate on each output.

The input pair is lvt, not rvt. An rvt pair would raise the on-side source and gain about 60 mV of headroom at ff with dq at 0 V, but with dq at vref+200 mV its source would have to sit above 0.65 V, which leaves the tail half no room at ss.

## Bias and reference

bias_gen is a beta multiplier (ratio 8, 10 kohm times rscale) that sets 7 uA a branch at tt and gives pbias for the tails and nbias for other users. A start-up NOR pulls pbias down while nbias is low and en is high. With en low, pbias is pulled to vdd, nbias to 0 V, and the block draws 1.8 nA at tt (operating point). pbias has 20 fF to vdd against kick from the tail switches. The current moves with temperature and rscale rather than with C/T. A switched-capacitor reference clocked from the strobe would make it track C/T.

vref_gen is two 10 kohm resistors (times rscale) from vddq, 20 uA at tt, with 1 pF (times cscale) to vss.

## Results

Schematic, benches/integrator.py, run as `SIGNOFF_CORNER=CORNER python3 benches/integrator.py`. The bench drives win_b and dump through two kit inverters each from 10 ps edges, dq from a 40 ohm source with 20 ps edges, and loads each output with 0.5 fF. The held value is read a quarter UI after the window closes.

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| gain | 0.81 | 0.70 | 0.87 | 1.3 to 3 |
| held at ±200 mV, worst sign (mV) | 138 | 117 | 156 | |
| linearity error to ±200 mV (%) | 14.5 | 16.7 | 9.8 | 10 at tt |
| mid-window step error (%) | 16.2 | 17.4 | 14.2 | |
| on-side margin, dq at 0 V (mV) | -12 | -57 | -14 | above 0 at ff |
| on-side output, dq at 0 V (mV) | 188 | 167 | 208 | |
| common mode at dq = vref (mV) | 93 | 81 | 109 | |
| outputs at next window start (mV) | 17.6 | 16.1 | 18.8 | |
| differential residue (mV) | 2.3 | 4.0 | 1.5 | |
| window at the pin (ps) | 78.2 | 77.9 | 78.2 | 78.1 |
| power, three blocks (uW) | 25.4 | 21.3 | 33.6 | |
| bias settling to 1 % (ns) | 1.08 | 2.38 | 0.17 | 5 |

The on-side margin is the source-drain voltage less 2·ID/gm of the dq device at the end of the window, from the device's own operating-point values. The held eye at ss for the full ±190 mV swing is about 112 mV by interpolation of the ss sweep, below the 120 mV that twice the 60 mV limit asks for.

## Headroom

At ff, dq at 0 V is 210 mV below vref. The held difference is gain × 0.21 V and the off-side output cannot go below 0 V, so the on-side output reaches at least gain × 0.21 V, and with the common mode added it reaches 208 mV at ff, 1.14 times gain × 0.21 V. The margin of -14 mV puts the dq device's saturation limit near 194 mV at ff. Scaling the present design to that limit gives a usable gain of about 0.81 at ff. The bench's gain ratios (ss to ff 0.81) then give about 0.65 at ss and a full-swing held eye at ss of about 105 mV. An rvt pair would add about 60 mV of headroom at ff but cannot be used, as explained above. The 1.3 lower bound on gain, saturation at ff with dq at 0 V and 120 mV of held eye at ss cannot all hold in this topology, and the present sizing meets none of them fully.

## Open

- The gain is below 1.3 at every corner, and the on-side device leaves saturation at every corner with dq at 0 V.
- Linearity at +200 mV is 14.5 % at tt. The dq-side tail half runs out of headroom when dq is high.
- The mid-window step error is 14 to 17 %. The pair's sources charge up at the start of the window and discharge into the outputs after it closes, so the effective window runs late. Steering the drain currents instead of switching the tail would keep the sources still, but it changes the architecture.
- Dump feedthrough leaves both outputs about 17 mV below 0 V at the next window.
- The operating point needs `.option noopiter` in the deck, because its first Newton step finds a singular matrix at nodes that only leakage defines.
- Half rate, mismatch and the trim DAC's loading were not simulated here.
