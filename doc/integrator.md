# Integrator, bias and reference

The integrator is a PMOS differential pair on one common tail whose drain currents are steered, not switched. During the window (win_b low) two NMOS switches pass the drain currents to outp and outn, and two more switches take them to vss outside it. The tail, the tail node and the pair's sources therefore carry the same current all the time, and no charge is lost or stored when the window opens or closes (design review T12). Each output integrates on an ideal capacitor in parallel with an inverted NMOS gate. The dump switches reset the outputs to 0 V, and between window and dump the outputs hold for the slicer. dq above vref takes current from outn, so outp less outn follows the window average of dq less vref. This is the integrate, hold and dump matched filter of "A CMOS Interface Circuit for Detection of 1.2Gb/s RZ Data", with the hold made by steering.

bias_gen sets the pair's gm with a constant-gm core whose resistor is a switched capacitor clocked by the controller's free-running 6.4 GHz clock (port lck). Its reference device has the pair's flavour and current density, so the pair's gm follows fclk·Cswitched. The integrating capacitance is half ideal, following cscale as Cswitched does, and half NMOS gate, following the process and temperature as the reference's gm/ID does. Together they hold the gain within 1.28 to 1 over the three corners and the four crossings.

The tail node follows the lower of dq and vref. After a 0 the tail current alone lifts it within most of a UI, and the 1 that follows loses part of its charge. A 2 fF capacitor from dq to the tail node supplies that charge as dq rises. The pair runs at about 0.6 uA a fin at tt, three times the density of the first designs, so the tail current moves the node quickly.

## Ports

| block | port | direction | use |
|---|---|---|---|
| integrator | vdd, vss | supply | 0.7 V core supply |
| | dq, vref | input | pad and reference, gates of the pair (dq also carries 2 fF to the tail node) |
| | win_b | input | integrates while low |
| | dump | input | outputs reset to 0 V while high |
| | half | input | high at 6.4 Gb/s, adds 8 fF times cscale on each output |
| | pbias | input | tail gate from bias_gen |
| | outp, outn | output | held difference to the slicer |
| bias_gen | vdd, vss | supply | |
| | en | input | high to run; low pulls pbias to vdd and nbias to 0 V |
| | lck | input | the controller's free-running 6.4 GHz clock, new in this design |
| | pbias | output | gate of the four integrator tails |
| | nbias | output | NMOS mirror gate for other users |
| vref_gen | vddq, vss, vref | | vddq/2 from two 10 kohm resistors times rscale, 1 pF times cscale, unchanged |

The integrator's ports are unchanged. bias_gen has the new port lck between en and pbias, and read_slice has lck as its last port (doc/blocks.md and benches/lane.py must follow).

## Sizes

| device | size | reason |
|---|---|---|
| input pair | pmos_rvt, 32 fins each, single gates | rvt lifts the tail node, which sets the on-side headroom with dq at 0 V; 32 fins for an integrator offset of about 5 mV (σ = 30 mV/√fins) |
| tail | pmos_lvt, 2 × 64 fins stacked | 4 times the pbias diode; 62 mV of source-drain margin at ss with dq at vref + 190 mV; a 96-fin tail had 10 mV more margin and more memory |
| feedforward | 2 fF times cscale, dq to tail node | lifts the tail node with dq; 3 and 4 fF balance the PRBS7 eye better but raise the mid-window step error to 22 and 26 % at ss |
| steering switches | nmos_lvt, 12 fins | under 20 mV drop at the full tail current, which counts against the on-side ceiling |
| sink switches | nmos_lvt, 6 fins | hold the drains near 0 V outside the window |
| window inverters | 3 and 2 fins | win drives the steering gates, hold the sink gates one gate later, so the outputs never see a path to vss |
| integrating capacitance | 8 fF times cscale, and nmos_slvt 2 × 60 fins with its gate at vdd | half follows cscale, half follows the process, see below |
| dump switches | nmos_lvt, 16 fins | under 1 % of the held value left at ss; 6 fins left 13 % on 27 fF |
| half rate | 3-fin switch to 8 fF times cscale | doubles the ideal part; the NMOS part is not doubled, so half rate is not yet at the same gain |
| bias reference | pmos_rvt, 16 fins, single gate | the pair's flavour and density, so the pair's gm follows the reference's |
| bias ratio device | pmos_rvt, 64 fins | ratio 4 |
| switched capacitor | 26 fF times cscale, 32-fin PMOS switches, 60 fF hold | about 6 kohm at tt; 6-fin switches moved only 40 % of the charge at ss |
| pbias diode | pmos_lvt, 2 × 16 fins stacked | the tails' density |

The core's gm·R moves from 0.93 at ss, where the reference is in moderate inversion, to 1.5 at ff, where it is in weak inversion, and the current also follows cscale through the switched capacitor. An ideal capacitor alone left the gain 1.5 to 1.6 times higher at ff than at ss. The inverted NMOS gate has 0.055 fF a fin at ss, 0.066 at tt and 0.082 at ff, which follows the same process and temperature trend, so half of each cancels the other's spread. The NMOS gate capacitance falls by about 10 % as the output rises to 0.1 V, which adds to the compression.

The design keeps no triode degeneration. A triode device with its gate at vref limited the dq side to two thirds of the tail (the held value stopped at -55 mV on one sign), and with its gate at vss it added capacitance to the tail node, cost gain at ss and did not follow the core. The transfer is therefore compressive: the small-signal gain holds up to about 50 mV, and the held value at 190 mV is 45 to 65 % below the small-signal line. The architecture allows that compression if the transfer is memoryless and monotonic. It is monotonic at every corner (smallest slope ratio above 0), and its memory is the history and step rows below.

## Bias and reference

The core is a beta multiplier of PMOS devices: the 16-fin reference is diode-connected at pcore, and the 64-fin ratio device has the switched capacitor between its source and vdd. Two NAND gates, each waiting for the other's buffered phase, make non-overlapping phases from lck, so the two switches never conduct together. 40 fF on pcore is the loop's dominant pole; without it the hold capacitor made the core oscillate. A second NMOS branch copies the core current into a 16-fin lvt diode at the tails' density, which makes pbias. The start-up pulls pcore down while nbias is low and en is high. With en low, pcore and pbias go to vdd and nbias to 0 V.

The start-up senses nbias with a weak inverter, a stack of two 1-fin rvt PMOS against one lvt NMOS fin, whose output sup drives a 1-fin NMOS from pcore to vss. Its trip lies at 0.26 to 0.29 V of nbias over the seven corners. That is above the 0.19 to 0.21 V where nbias sat at ss while the core carried about 20 nA after a start during the supply ramp, and at least 105 mV below the running nbias, so the start-up stays off in the running core (doc/failures.md). benches/bias_startup.py starts bias_gen with its real load, four idle integrators and the pbias wire, from supplies ramped from 0 V in 100 ps, 1 ns and 10 ns, with lck through two kit inverters on the ramped supply. en rises either together with the supply or 50 ps after the ramp, as at idle exit. The bench fails when any of these 6 cases ends outside the running state.

Schematic, `make bias_startup`, which runs `SIGNOFF_CORNER=CORNER python3 benches/bias_startup.py` at each corner, with the circuits of this design. The previous columns come from the same bench on the previous sense device (4 slvt fins). Settling runs to 1 % of pbias's gate drive, from en, or from the end of the ramp when en rises with the supply. The whole target took 26.7 CPU minutes on this machine, two runs at a time.

| corner | pbias (V) | nbias (V) | trip, previous (V) | trip (V) | settling from en, previous (ns) | settling from en (ns) | slowest start with en during the ramp (ns) | cases running, previous |
|---|---|---|---|---|---|---|---|---|
| tt | 0.4311 | 0.4490 | 0.193 | 0.280 | 1.77 | 1.75 | 1.54 | 6 of 6 |
| ss | 0.4140 | 0.5226 | 0.168 | 0.264 | 2.42 | 2.01 | 2.78 | 3 of 6 |
| ff | 0.4705 | 0.3964 | 0.202 | 0.291 | 1.74 | 1.72 | 1.00 | 6 of 6 |
| ss_cold | 0.3732 | 0.4865 | 0.197 | 0.275 | 2.35 | 2.21 | 2.60 | 4 of 6 |
| ff_hot_low | 0.4490 | 0.4163 | 0.160 | 0.257 | 1.32 | 1.15 | 1.63 | 4 of 6 |
| ff_slow_passives | 0.4575 | 0.4333 | 0.202 | 0.291 | 1.68 | 1.70 | 1.19 | 6 of 6 |
| ss_fast_passives | 0.4272 | 0.4818 | 0.168 | 0.264 | 1.83 | 1.59 | 2.04 | 3 of 6 |

All 42 cases now end in the running state. The settled pbias and nbias are those of the previous design within 0.01 mV at every corner. The start-up device carries at most 2.87 nA in the running core (ff_hot_low, its leakage), under 0.04 % of the reference current. The blocks bench at ss (`SIGNOFF_CORNER=ss python3 benches/blocks.py`, schematic) gives a bias settling of 2.04 ns with this design and 2.35 ns with the previous sense device.

vref_gen is two 10 kohm resistors (times rscale) from vddq, 20 uA at tt, with 1 pF (times cscale) to vss. It is unchanged.

## Results

Schematic, with the circuits of this design. The tt, ss and ff columns come from `signoff sim signoff/read_slice.toml integrator --corner CORNER`, the crossed corners from `SIGNOFF_CORNER=CORNER python3 benches/integrator.py`, and the last column from `signoff sim signoff/read_slice.toml integrator --corner ss --at vddq=0.42`, all on this machine with the bench of this revision. The bench takes win_b, dump and sclk from window_gen, wired as path 0 of the lane (pm1 = p3, pk = p0, pp1 = p1, pp2 = p2). Each of the four 3.2 GHz phases comes from a PWL source with 10 ps edges through a 3-fin kit inverter and an inverter of the divider's output size (7 p and 6 n fins), and carries the lane's 4 fF of phase wire, 2.5 fF for the retimer and demux gates and 1.3 fF for the inputs of the other three window_gen instances. win_b, sclk and dump carry the lane's 1 fF of wire. lck comes through two kit inverters, and dq from a 40 ohm source with 20 ps edges. The real slicer loads the outputs and decides on them, and the held value is read at sclk's rising crossing. The row of the previous bench repeats the previous revision of this table, whose bench made win_b, dump and sclk from PWL sources with window_gen's nominal timing through two kit inverters each (sign-off run on a clean clone at tt, ss and ff, `python3 benches/integrator.py` at the crossed corners).

A short timing run (2 windows) measures how long after the phases the window opens and closes. One transfer run then carries the level sweep, the history pairs, dq at 0 V, the mid-window step and 40 windows of PRBS7, with every change of dq placed on the measured windows: levels change in the idle quarter, the second level of each history pair and every PRBS7 bit where the window opens, and the step at the window's measured middle. The bench fails if a window average of dq less vref lies more than 10 mV off its level, if dq less vref at a pattern window's middle lies more than 10 mV off its bit, or if a change placed on a window's opening lies more than 3 ps from it. The runs step at most 1 ps. At tt, 0.5 ps moved the gain by 0.02 % and no held value or margin by more than 0.4 mV, at twice the CPU time (287, 301 and 277 CPU seconds at tt, ss and ff in `signoff sim`). The CPU row is user and system time of the whole command, both runs, from `/usr/bin/time -v`, with other benches sharing the machine.

| figure | tt | ss | ff | ss_cold | ff_hot_low | ff_slow_passives | ss_fast_passives | ss, vddq = 0.42 V |
|---|---|---|---|---|---|---|---|---|
| gain at the decision | 0.940 | 0.789 | 0.951 | 0.839 | 0.893 | 1.048 | 0.805 | 0.784 |
| gain on the previous bench, PWL clocks | 1.040 | 0.917 | 1.014 | 0.990 | 0.961 | 1.145 | 0.898 | not run |
| held at ±190 mV, worst sign (mV) | 71.9 | 79.8 | 62.3 | 62.4 | 79.8 | 73.3 | 77.6 | 78.4 |
| deviation from the small-signal line at 190 mV (%) | 59.7 | 46.7 | 65.5 | 60.8 | 53.0 | 63.1 | 49.2 | 47.2 |
| smallest slope over the gain | 0.027 | 0.116 | 0.012 | 0.021 | 0.072 | 0.016 | 0.096 | 0.113 |
| mid-window step error (%) | 14.2 | 24.8 | 4.6 | 23.1 | 10.5 | 14.6 | 16.7 | 24.9 |
| history, preceding bit flipped (mV) | 6.06 | 2.91 | 9.96 | 4.48 | 7.07 | 5.74 | 5.36 | 2.90 |
| PRBS7 held eye on the windows, no channel (mV) | 137.9 | 156.7 | 113.8 | 123.7 | 148.4 | 142.9 | 145.7 | 157.0 |
| lowest 1 and highest 0 of that eye (mV) | 64.2, -73.8 | 74.5, -82.2 | 49.5, -64.3 | 58.3, -65.5 | 68.2, -80.2 | 66.8, -76.1 | 67.7, -77.9 | 73.8, -83.2 |
| tail source-drain margin, worst of vref and vref ± 190 mV (mV) | 104.0 | 61.8 | 146.8 | 55.8 | 116.6 | 129.3 | 84.1 | 41.7 |
| on-side margin, dq at 0 V for a whole window (mV) | 142.2 | 38.0 | 182.5 | 159.8 | 66.1 | 167.1 | 57.5 | 36.3 |
| on-side output, dq at 0 V (mV) | 65.3 | 76.1 | 55.0 | 54.0 | 77.8 | 65.1 | 74.3 | 76.9 |
| common mode at dq = vref (mV) | 36.2 | 35.2 | 33.5 | 29.5 | 40.8 | 38.4 | 35.3 | 34.8 |
| outputs at the next window's start (mV) | 8.6 | 13.5 | 9.0 | 9.8 | 8.9 | 8.0 | 12.8 | 13.5 |
| window at the pin (ps) | 75.98 | 75.62 | 76.73 | 75.14 | 76.50 | 76.07 | 76.04 | 75.62 |
| window opening after p2's source edge, timing run (ps) | 46.8 | 70.1 | 32.6 | 65.7 | 38.8 | 39.7 | 56.6 | 70.1 |
| power, three blocks (uW) | 81.9 | 82.4 | 87.5 | 71.6 | 82.9 | 98.4 | 73.9 | 83.5 |
| bias settling from enable, 1 % (ns) | 1.40 | 1.80 | 1.45 | 1.96 | 0.89 | 1.43 | 1.30 | 1.80 |
| CPU time (s) | 150 | 156 | 146 | 169 | 108 | 131 | 128 | 138 |

The gain spans 0.789 (ss) to 1.048 (ff_slow_passives) over the seven corners, 1.33 to 1, and misses the architecture's 0.85 at ss (0.789). ss_cold (0.839) and ss_fast_passives (0.805) also lie below 0.85. It is 6 to 15 % below the PWL-clocked bench's gain, most at the slow corners, and the runs show two causes. sclk rises 2.7 ps after win_b's rising crossing, but the integrator's inverted window inside closes 11.7 ps after that crossing at tt and 16.2 ps at ss, so the slicer decides 9.0 ps (tt) and 13.5 ps (ss) before the outputs stop integrating. With the PWL clocks at tt the decision came 2.6 ps before that point, because win_b rose in 3.5 ps where window_gen's win_b takes 14.7 ps (20 to 80 %). The windows are also 1.4 to 3.0 ps shorter than a UI, where the PWL windows were 77.2 to 77.8 ps. The PRBS7 eye grew from 96.9 to 156.7 mV at ss, because the PWL bench changed the bits 9.7 ps before its windows opened at tt, so each window took 9.7 ps of the next bit, and the bits now change within 3 ps of the opening.

The blocks bench's transfer run at ss (`signoff sim signoff/read_slice.toml blocks --corner ss`, schematic, the model's transfer) gives transfer_gain 0.822, 4.2 % above this bench's 0.789. Both decide 2.7 to 2.8 ps after win_b rises, but the blocks bench's windows are 81.2 ps wide at ss against 75.6 ps here (7.3 % longer), because its phases leave through the 3-fin bench inverters on 4 fF of wire. This bench drives the phases through an inverter of the divider's output size on the lane's phase load, and its window is 2.5 ps short of a UI at ss, where the whole slice's settled windows lie within 1.61 ps of a UI in the same blocks run and the clocking bench's are 1.04 ps short. The blocks bench also loads outp and outn with 0.5 fF of wire each, which this bench does not, and that lowers its gain a little. Design review V8 gives 0.79 at ss from the slicer bench (benches/slicer.py, not run here), close to this bench.

With vddq at 0.42 V at ss, vref rises by 20 mV and lifts the tail node, and the tail margin falls to 41.7 mV, under the architecture's 50 mV. The seven corners keep at least 55.8 mV (ss_cold).

The figures mean the following. The gain is outp less outn at the decision over the window average of dq less vref, from windows at vref ± 10 mV. The history is the largest change of a held value for ±50 mV when the bit before its window changes from +190 mV to -190 mV, with the change on the window's opening edge as in the lane. The step error is the held value of a window whose input steps from -150 to +150 mV at its middle, against the mean of the two steady held values, in percent of half their span. The PRBS7 eye drives the pad with full-swing PRBS7 (seed 0x5A) and takes every fourth bit on the window, which is the lane's held eye without the channel. The tail margin is the tail stack's source-drain voltage less 2·ID/gm of its drain-end device, the worst over each window. The on-side margin is the dq device's source-drain voltage less 2·ID/gm where the steering switches open with dq at 0 V, so the switch drop counts against it.

## Mismatch

`python3 benches/integrator_mismatch.py` draws delvtrand on every device of one integrator and its slicer with σ = 30 mV/√fins, 200 draws from seeds 1000 to 1199 at tt, 25 draws side by side in each deck and two decks at a time. A staircase of dq in 9 mV steps to ±99 mV gives each draw's gain and integrator offset from the held values, and the slicer's trip from its decisions. The offset of the pair is the dq level at which q flips, the integrator's offset plus the slicer's trip over the gain. The 9 mV step adds at most 2.6 mV rms of quantisation to the slicer's share.

The integrator's own σ of 7.0 mV is close to its 32-fin pair's 7.5 mV. The slicer was redesigned for offset (circuits/slicer.sp). The first column is the slicer with a 16-fin pair, the second the present one, both from this command on this machine (schematic).

| figure, 200 draws at tt | first slicer | this slicer |
|---|---|---|
| offset σ of integrator plus slicer | 35.2 mV | 12.5 mV |
| worst offset | at least 103.5 mV | 40.5 mV |
| mean offset | not recorded | 2.0 mV |
| draws beyond the ±104 mV staircase | 3 (counted at the edge, so σ and the worst are lower bounds) | 0 |
| integrator's own σ | 7.0 mV | 7.0 mV |
| slicer's share σ, its offset over the gain | 33.0 mV | 10.9 mV |
| slicer's offset σ at its own input (share times gain) | about 34 mV | 10.9 mV |
| mean gain | 1.041 | 0.999 |
| decisions out of order near the trip | 58 of 4,600, q read half a UI after sclk's rise | 0 of 4,600, q read in the dump UI |
| CPU time | 32.8 minutes, two processes | 75.7 minutes, two processes |

The requirement divides the slicer's share by the lowest gain over the corners. The lowest gain with this slicer is 0.898 at ss_fast_passives (Results), so the slicer's 10.9 mV at its input counts as 12.1 mV, and with the integrator's 7.0 mV the budgeted σ is 14.0 mV, inside 15 mV. The staircase gives a mean gain of 0.999 at tt where the integrator bench gives 1.041, and scaling the lowest gain by that ratio would make it 14.4 mV. The run reads q 1.5 UI after sclk's rise, in the dump UI, where the first run read it half a UI after the rise, about when a decision from 1 mV ends. It took 75.7 CPU minutes, more than twice the first, because the larger slicer makes each deck slower.

`python3 benches/slicer_offset.py` finds where the offset comes from. It decides on one integrator without mismatch and shifts one slicer device at a time by one σ of delvtrand, then finds the held difference at which q flips to within 0.39 mV of dq (three runs of 9 levels). Each device's trip shift is its contribution. The table gives both slicers at tt (schematic), each side of a pair as p and n.

| devices | first slicer: fins, trip shift for one σ (mV) | this slicer: fins, trip shift for one σ (mV) |
|---|---|---|
| input pair, p and n | 16, +7.06 and -7.26 | 48, +4.13 and -4.18 |
| cross-coupled PMOS | 6, +17.65 and -17.35 | 40, +5.62 and -6.07 |
| cross-coupled NMOS | 4, -6.84 and +6.83 | 6, -2.81 and +2.37 |
| output inverters | 2, under 0.8 | 4, under 0.5 |
| reset devices | 1, under 0.3 | 4 and 2, under 0.5 |
| tail, clock inverter, SR latch, keepers | under 0.1 | under 0.5 |
| root sum of squares | 28.5 | 10.8 |

The bench resolves about 0.4 mV, so the rows under 0.5 mV are at its resolution. A cross-coupled PMOS moved the trip by 1.44 times its own σ in the first slicer. The pair's drains rise to the tail's level within a few picoseconds, and the pair has little gain left when the cross-coupled PMOS turn on, so a larger pair alone does not divide the latch's offset (doc/failures.md). This slicer uses 40-fin cross-coupled PMOS, 3 fF on each drain, which keeps the pair's gain until they turn on, and a 48-fin pair. Four draws of every device at once moved the trip by -0.9, -20.1, -3.6 and -11.0 mV against -1.1, -18.5, -2.0 and -10.8 mV from the sum of the single shifts (`--draws 4`), and the 200 draws give 10.9 mV at the slicer's input against the 10.8 mV root sum of squares. For the first slicer the sum gave 28.5 mV against about 34 mV from the draws, whose 9 mV steps and reading of q half a UI after sclk add to it.

## Requirements of the architecture

| requirement | figure | met |
|---|---|---|
| current source saturated with 50 mV at ss over vref ± 190 mV | 61.8 mV at ss, 55.8 mV at ss_cold, 41.7 mV at ss with vddq at 0.42 V | yes at the seven corners, no at ss with vddq at 0.42 V |
| window steers the drain currents, tail and sources still against the window | steering switches, no switch in the tail | yes, but the tail node follows dq (history up to 9.96 mV, step error up to 24.8 %) |
| full-steer output under the on-side ceiling with dq at 0 V, every corner and crossing | lowest margin 38.0 mV at ss | yes |
| gain at the decision with the slicer load at least 0.85 at ss | 0.789 clocked through window_gen (0.917 on PWL clocks, 0.960 with the first slicer) | no |
| gain spread within 1.4 to 1 over the seven corners | 1.33 to 1 clocked through window_gen (1.27 to 1 on PWL clocks, 1.28 to 1 with the first slicer) | yes |
| bias gm follows C/T, switched capacitor from the 6.4 GHz clock | constant-gm core on lck | yes, with half of C following the process instead of cscale |
| triode degeneration biased from the core | none | no, see Sizes |
| bias settled within 5 ns of enable at ss | 1.80 ns in the integrator bench, 2.04 ns in the blocks bench | yes |
| offset σ of integrator plus slicer at most 15 mV | 15.5 mV with the slicer's 10.9 mV over the lowest gain clocked through window_gen (0.789 at ss), 14.0 mV over the lowest gain on PWL clocks (0.898), 12.5 mV at the tt gain, of which the integrator's own 7.0 mV. 35.2 mV with the first slicer | no with the lowest gain clocked through window_gen, from draws at tt only |

## The gain range of 1.3 to 3

The architecture first asked for a gain between 1.3 and 3 with the on-side device saturated at ff. At ff dq at 0 V lies 210 mV below vref, so a held difference of 1.3 times that pushes the on-side output above the PMOS's saturation limit (design review S2), and the first cut met neither. The range is replaced by what the lane needs: at least 0.85 at ss read at sclk with the slicer load, which holds the ss held eye at least 20 % above its 60 mV limit (the first lane held 63.8 mV at a bench gain of 0.70 read without the slicer), a spread within 1.4 to 1, and the on-side ceiling checked at every corner with ss binding. A compressive transfer lets the small-signal gain stay near 1 while the full-steer output stays under the ceiling.

## First cut and baseline

| gain, read at sclk with the slicer load | tt | ss | ff |
|---|---|---|---|
| first cut (l=40n and l=30n, no junction areas) | 0.698 | 0.599 | 0.756 |
| kit-true first cut (stacks of l=20n, junction areas) | 0.376 | 0.284 | 0.462 |
| this design with the first slicer | 1.089 | 0.960 | 1.056 |
| this design with the slicer grown for offset | 1.040 | 0.917 | 1.014 |
| the same, clocked through window_gen (`signoff sim`, this revision) | 0.940 | 0.789 | 0.951 |

## Open

- The offset was drawn at tt only. The offset bench of the sign-off run, with the trim DAC, is not built yet.
- The tail node still follows dq: the mid-window step error is 24.8 % at ss and the history 9.96 mV at ff.
- Clocked through window_gen, sclk rises before the integrator's own window closes, and the gain at ss is 0.789 against 0.85 (Results).
- Half rate doubles only the ideal part of the capacitance, so the gain at 6.4 Gb/s is not equal to the full-rate gain. It was not simulated.
- The dump leaves both outputs 10 to 21 mV below 0 V at the next window (common mode).
- Mismatch of bias_gen itself moves the gain of all four paths together and was not simulated.
