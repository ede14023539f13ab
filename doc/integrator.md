# Integrator, bias and reference

The integrator is a PMOS differential pair on one common tail whose drain currents are steered, not switched. During the window (win_b low) two NMOS switches pass the drain currents to outp and outn, and two more switches take them to vss outside it. The tail, the tail node and the pair's sources therefore carry the same current all the time, and no charge is lost or stored when the window opens or closes (design review T12). Each output integrates on an ideal capacitor in parallel with an inverted NMOS gate. The dump switches reset the outputs to 0 V, and between window and dump the outputs hold for the slicer. dq above vref takes current from outn, so outp less outn follows the window average of dq less vref. This is the integrate, hold and dump matched filter of "A CMOS Interface Circuit for Detection of 1.2Gb/s RZ Data", with the hold made by steering.

bias_gen sets the pair's gm with a constant-gm core whose resistor is a switched capacitor clocked by the controller's free-running 6.4 GHz clock (port lck). bias_gen divides lck by two and lets two capacitors take turns, so the charge that each lck period moves depends neither on lck's duty cycle nor on its edges (lck drive, below). Its reference device has the pair's flavour at half its current density, so the pair's gm follows fclk·Cswitched. The integrating capacitance is half ideal, following cscale as Cswitched does, and half NMOS gate, following the process and temperature as the reference's gm/ID does. Together they hold the gain within the architecture's 1.4 to 1 over the three corners (1.10 to 1). The five crossings were last run on the previous bias_gen (1.23 to 1 over the eight, Results).

The tail node follows the lower of dq and vref. After a 0 the tail current alone lifts it within most of a UI, and the 1 that follows loses part of its charge. A 4 fF capacitor from dq to the tail node supplies that charge as dq rises. The pair runs at about 0.4 uA a fin at ss, twice the density of the first designs, so the tail current moves the node quickly.

## Ports

| block | port | direction | use |
|---|---|---|---|
| integrator | vdd, vss | supply | 0.7 V core supply |
| | dq, vref | input | pad and reference, gates of the pair (dq also carries 4 fF to the tail node) |
| | win_b | input | integrates while low |
| | dump | input | outputs reset to 0 V while high |
| | half | input | high at 6.4 Gb/s, adds 8 fF times cscale on each output |
| | pbias | input | tail gate from bias_gen |
| | outp, outn | output | held difference to the slicer |
| bias_gen | vdd, vss | supply | |
| | en | input | high to run; low pulls pbias to vdd and nbias to 0 V and stops the switched capacitor's clock |
| | lck | input | the controller's free-running 6.4 GHz clock, 4 fins of gate load (a 2-fin PMOS and a 2-fin NMOS) |
| | pbias | output | gate of the four integrator tails |
| | nbias | output | NMOS mirror gate for other users |
| vref_gen | vddq, vss, vref, cal | | vddq/2 from two 10 kohm resistors times rscale, 3 pF times cscale, and a 2 kohm pair while cal is high (doc/calibration.md) |

The integrator's ports are unchanged. bias_gen has the new port lck between en and pbias, and read_slice has lck as its last port (doc/blocks.md and benches/lane.py must follow).

## Sizes

| device | size | reason |
|---|---|---|
| input pair | pmos_rvt, 48 fins each, single gates | rvt lifts the tail node, which sets the on-side headroom with dq at 0 V; 48 fins raise gm/ID at the same current, so the gain at ss rose about 10 % and the tail node fell about 20 mV against 32 fins; σ of 4.3 mV a device (σ = 30 mV/√fins) |
| tail | pmos_lvt, 2 × 64 fins stacked | the pbias diode's size; 2·ID/gm of about 107 mV at ss; a 96-fin tail had 10 mV more margin and more memory |
| feedforward | 4 fF times cscale, dq to tail node | lifts the tail node with dq; with the 48-fin pair 2 fF left 11.4 mV of history at ff, 3 fF 9.1 mV and 4 fF 6.6 mV; it raises the mid-window step error at ss, which no row limits |
| steering switches | nmos_lvt, 12 fins | under 20 mV drop at the full tail current, which counts against the on-side ceiling |
| sink switches | nmos_lvt, 6 fins | hold the drains near 0 V outside the window |
| window inverters | 3 and 2 fins | win drives the steering gates, hold the sink gates one gate later, so the outputs never see a path to vss |
| integrating capacitance | 8 fF times cscale, and nmos_slvt 2 × 60 fins with its gate at vdd | half follows cscale, half follows the process, see below |
| dump switches | nmos_lvt, 16 fins | under 1 % of the held value left at ss; 6 fins left 13 % on 27 fF |
| half rate | 3-fin switch to 8 fF times cscale | doubles the ideal part; the NMOS part is not doubled, so half rate is not yet at the same gain |
| bias reference | pmos_rvt, 96 fins, single gate | the pair's flavour at half its density, so the pair's gm follows the reference's; 96 fins for mismatch (Bias mismatch) |
| bias ratio device | pmos_rvt, 384 fins | ratio 4 |
| lck input and divider | NAND of lck and en with 2-fin devices, a true single-phase clock flip-flop of 1- and 2-fin devices fed back on itself, a 2-fin inverter | lck's load is 4 fins, half the previous 8. The NAND squares a 0.06 to 0.49 V lck at ss with every wire load doubled, and the flip-flop toggles on lck's falling edges only, within 30 ps at ss (lck drive) |
| switched capacitors | two of 50 fF times cscale, each with two 64-fin PMOS switches, 12-fin drivers for 128 fins of switch gates, 130 fF hold | each capacitor has a whole lck period less the non-overlap, at least 89 ps at ss, and ends within 1.1 mV of degen and 0.4 mV of vdd. 50 fF gives the ss tail current that the single 60 fF capacitor gave on a buffered lck, 40.5 against 40.0 uA. The hold is unchanged |
| NMOS mirror | nmos_lvt, stacks of 8 gates: 8 fins for the diode and the core's mirror, 16 fins for the pbias branch | twice the W/L of the first design's 1-fin pairs at twice the current, so nbias stays where the start-up expects it; the drain-end gate moves the tails most, 2.3 % for one σ against 4.6 % in a trial of 4 gates of 4 fins and 12.0 % in the first design |
| pbias diode | pmos_lvt, 2 × 64 fins stacked | the tail's size, carrying one tail's current; 2 × 16 fins moved the tails 6.0 and 4.1 % for one σ |
| start-up kick | nmos_lvt, 2 fins | 1 fin left the start during the supply ramp unsettled at ss with the larger core |

The core's gm·R moves from 0.93 at ss, where the reference is in moderate inversion, to 1.5 at ff, where it is in weak inversion, and the current also follows cscale through the switched capacitor. An ideal capacitor alone left the gain 1.5 to 1.6 times higher at ff than at ss. The inverted NMOS gate has 0.055 fF a fin at ss, 0.066 at tt and 0.082 at ff, which follows the same process and temperature trend, so half of each cancels the other's spread. The NMOS gate capacitance falls by about 10 % as the output rises to 0.1 V, which adds to the compression.

The design keeps no triode degeneration. A triode device with its gate at vref limited the dq side to two thirds of the tail (the held value stopped at -55 mV on one sign), and with its gate at vss it added capacitance to the tail node, cost gain at ss and did not follow the core. The transfer is therefore compressive: the small-signal gain holds up to about 50 mV, and the held value at 190 mV is 45 to 65 % below the small-signal line. The architecture allows that compression if the transfer is memoryless and monotonic. It is monotonic at every corner (smallest slope ratio above 0), and its memory is the history and step rows below.

## Bias and reference

The core is a beta multiplier of PMOS devices: the 96-fin reference is diode-connected at pcore, and the 384-fin ratio device has the switched capacitor between its source and vdd. A NAND of lck and en squares lck and stops it while en is low, and a true single-phase clock flip-flop divides it by two. While en is low a 1-fin NMOS holds the flip-flop's first stage low, which also gives the operating point a defined state. Two NAND gates, each waiting for the other's buffered phase, make non-overlapping phases from the flip-flop's output and its complement, so no capacitor ever connects degen to vdd. Each phase connects one capacitor to degen and the other to vdd, so the capacitors take turns and one of them reaches degen every lck period, as the single capacitor did. 40 fF on pcore is the loop's dominant pole; without it the hold capacitor made the core oscillate. A second NMOS branch copies twice the core current into a 2 × 64-fin lvt diode of the tail's size, which makes pbias. The start-up pulls pcore down while nbias is low and en is high. With en low, pcore and pbias go to vdd and nbias to 0 V.

The start-up senses nbias with a weak inverter, a stack of two 1-fin rvt PMOS against one lvt NMOS fin, whose output sup drives a 2-fin NMOS from pcore to vss. Its trip lies at 0.26 to 0.29 V of nbias over the eight corners. That is above the 0.19 to 0.21 V where nbias sat at ss while the core carried about 20 nA after a start during the supply ramp, and at least 96 mV below the running nbias, so the start-up stays off in the running core (doc/failures.md). With en low an 8-fin NMOS holds nbias at 0 V, because a 100 ps supply ramp couples it above the trip through the mirror and ratio devices. benches/bias_startup.py starts bias_gen with its real load, four idle integrators and the pbias wire, from supplies ramped from 0 V in 100 ps, 1 ns and 10 ns, with lck through two kit inverters on the ramped supply. en rises either together with the supply or 50 ps after the ramp, as at idle exit. The bench fails when any of these 6 cases ends outside the running state.

Schematic, `make bias_startup`, which runs `SIGNOFF_CORNER=CORNER python3 benches/bias_startup.py` at each corner, with the circuits of this design. The last column comes from the same bench on the bias_gen with one 60 fF capacitor clocked by lck itself. Settling runs to 1 % of pbias's gate drive, from en, or from the end of the ramp when en rises with the supply. The eight corners ran one after another, two runs at a time, in 26.2 minutes on the clock and 50.8 CPU minutes on this machine.

| corner | pbias (V) | nbias (V) | trip (V) | nbias above the trip (mV) | settling from en (ns) | slowest start with en during the ramp (ns) | cases running | settling from en, one 60 fF capacitor (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.4343 | 0.4393 | 0.280 | 159.1 | 1.66 | 2.40 | 6 of 6 | 1.51 |
| ss | 0.4093 | 0.5255 | 0.264 | 261.0 | 1.47 | 4.31 | 6 of 6 | 1.49 |
| ff | 0.4752 | 0.3874 | 0.291 | 96.4 | 1.81 | 1.74 | 6 of 6 | 1.51 |
| ss_cold | 0.3749 | 0.4766 | 0.275 | 201.3 | 1.80 | 2.54 | 6 of 6 | 1.72 |
| ff_hot_low | 0.4517 | 0.4102 | 0.257 | 152.9 | 1.62 | 2.49 | 6 of 6 | 1.45 |
| ff_slow_passives | 0.4610 | 0.4245 | 0.291 | 133.5 | 1.52 | 1.84 | 6 of 6 | 1.32 |
| ss_fast_passives | 0.4288 | 0.4723 | 0.264 | 207.9 | 1.81 | 2.98 | 6 of 6 | 1.72 |
| ss_high_vddq | 0.4093 | 0.5255 | 0.264 | 261.0 | 1.47 | 4.31 | 6 of 6 | 1.49 |

All 48 cases end in the running state, and bias_gen settles within 1.81 ns of en at every corner, inside the 5 ns of the architecture. The slowest start with en rising during the ramp takes 4.31 ns at ss (4.27 ns with one 60 fF capacitor): nbias rises with the supply above the trip, so the kick stays off and the core's current grows on its own. With the lower current at ff the running nbias lies 96.4 mV above the trip there, against 111.6 mV before. The start-up device carries at most 5.99 nA in the running core (ff_hot_low, its leakage), under 0.03 % of the reference current.

vref_gen is two 10 kohm resistors (times rscale) from vddq, 20 uA at tt, with 1 pF (times cscale) to vss in the runs of this page. It has since gained 3 pF of decoupling and a 2 kohm pair that cal switches in (doc/calibration.md), and these runs were not repeated with it.

## lck drive

lck reaches the slice over a long net from a buffer that the slice does not choose, so bias_gen's current must not depend on lck's edges. The previous bias_gen took lck straight into one phase NAND and through a 2-fin inverter into the other, and each phase lasted half an lck period less the non-overlap and the skew between lck and its complement. A probe deck of this change, bias_gen and one integrator's tail as in benches/bias_sensitivity.py with the phases and the capacitor probed (not kept as a bench), drove lck either from a copy of the divider's output buffer or from two kit inverters of 2 and 3 fins, each onto 4 fF × wire × cscale (schematic):

| corner, wire | lck drive | lck swing (V) | lck rise, 20 to 80 % (ps) | phase a on (ps) | phase b on (ps) | non-overlap (ps) | tail current (uA) |
|---|---|---|---|---|---|---|---|
| tt, 1 | buffer | -0.02 to 0.72 | 4.8 | 49.3 | 58.0 | 24.4 | 31.73 |
| tt, 1 | inverters | -0.01 to 0.70 | 23.8 | 48.6 | 58.7 | 24.4 | 31.71 |
| ss, 1 | buffer | -0.01 to 0.68 | 7.5 | 38.5 | 50.7 | 33.3 | 39.96 |
| ss, 1 | inverters | 0.01 to 0.62 | 41.1 | 23.0 | 64.3 | 32.5 | 35.69 |
| ff, 1 | buffer | -0.02 to 0.76 | 3.4 | 55.5 | 62.3 | 19.2 | 26.66 |
| ff, 1 | inverters | -0.01 to 0.74 | 14.6 | 56.0 | 61.8 | 19.2 | 26.68 |
| ss, 2 | buffer | -0.01 to 0.68 | 11.1 | 29.5 | 50.7 | 37.2 | 38.09 |
| ss, 2 | inverters | 0.06 to 0.48 | not reached | never on | | | about 3 (pbias 0.54 V) |

At ss the non-overlap loop of three gates took 33 of the 78 ps half period, and the 64-fin switches did not settle the 72 fF capacitor (cscale 1.2) even with the buffer: at the end of phase a it still lay 5.8 mV from degen, of a 48 mV drop. From the inverters lck rose in 41 ps and peaked at 0.62 V, so phase a's NAND, which sees lck itself, turned on later and off sooner than phase b's, which sees it through the inverter. Phase a shrank from 38.5 to 23.0 ps, the capacitor stopped 12.8 mV from degen, and the tails' current fell by 10.7 %. At tt and ff lck's edges are faster and the current moved by under 0.1 %. At ss with every wire load doubled the inverters swung lck only from 0.06 to 0.48 V, phase a's NAND with its two series NMOS never pulled its output low, the capacitor stopped switching and the tails were left with about 3 uA. The cause is the shortened on-time of one phase under slow lck edges, on a capacitor that did not settle even with sharp edges, and at wire = 2 the swing as well.

This bias_gen squares lck in the NAND with en and divides it by two on lck's falling edges. Both edges of the divided clock follow lck's falling edges, so neither lck's duty cycle nor its rise sets the on-times, and each of the two capacitors has a whole lck period less the non-overlap to settle. 5 ps before each switch starts to open, its capacitor lies within 1.1 mV of degen and 0.4 mV of vdd in every case of the table below, and the 4.5 ps by which phase a's on-time moves between the drives at ss with wire = 2 moves the current by 0.03 %. `SIGNOFF_CORNER=CORNER python3 benches/bias_sensitivity.py --lck-drives` runs the unshifted case with each drive and fails when the two tail currents differ by more than 1 %. The on-times come from the probe deck on this bias_gen.

| corner, wire | tail current, buffer (uA) | tail current, inverters (uA) | difference (%) | phase a on, buffer and inverters (ps) | phase b on, buffer and inverters (ps) | non-overlap (ps) |
|---|---|---|---|---|---|---|
| tt, 1 | 29.099 | 29.100 | +0.003 | 117.9, 117.9 | 140.3, 140.3 | 27.1 |
| ss, 1 | 40.471 | 40.472 | +0.004 | 101.3, 101.8 | 136.3, 135.9 | 37.3 |
| ff, 1 | 22.778 | 22.775 | -0.017 | 127.0, 127.0 | 142.8, 142.8 | 21.3 |
| ss, 2 | 40.310 | 40.323 | +0.032 | 89.0, 93.5 | 138.7, 134.2 | 42.0 |

The tails' current agrees within 0.04 % between the two drives in all four cases, against 10.7 % and a dead bias before. lck's load is 4 fins against 8, and bias_gen's device lines grew from 59 to 75: 4 for the NAND, 12 for the flip-flop, its hold device and the complement inverter, 2 for the second capacitor's switches, less the 2 of the old lck inverter. Because the capacitors now settle, the current no longer falls at ss for want of settling, and the tails at tt and ff carry less than before for the same ss current: 29.1, 40.5 and 22.8 uA at tt, ss and ff against 31.7, 40.0 and 26.7 uA (probe deck, buffer drive). The integrator's gain follows (Results).

## Bias mismatch

bias_gen's mismatch moves the tails' current, and with it the gain, of all four paths together, and no trim corrects it. The devices that set that current are therefore sized for a σ of at most 8 % from bias_gen's own mismatch at ss (design review V1). benches/bias_sensitivity.py shows it one device at a time. Each case is bias_gen, with its switched capacitors clocked from a 6.4 GHz lck through a copy of the divider's output buffer on the 4 fF lck wire, feeding the tail of one integrator without mismatch, with the window closed and dq at vref. One bias_gen device is shifted by one σ of delvtrand, 30 mV/√fins (no device has fingers). The tail current, averaged over the 16 lck periods that end at 9 ns after a check that it moved by under 0.2 % from the 16 periods before, is compared with the unshifted case. The root sum of squares of the shifts is the σ of the tails' current from bias_gen's mismatch. `make bias_sensitivity` runs every device at ss.

Schematic, ss, on this machine. The first column is `SIGNOFF_CORNER=ss python3 benches/bias_sensitivity.py --jobs 1` on the first bias_gen, every one of its 42 devices. The second is `SIGNOFF_CORNER=ss python3 benches/bias_sensitivity.py --jobs 1 --devices DEVICES` on the bias_gen with one 60 fF capacitor clocked by lck itself, with DEVICES its 32 devices of the current's path, the switches and the two start-up devices that changed, lck through two kit inverters of 2 and 12 fins. The third is `SIGNOFF_CORNER=ss python3 benches/bias_sensitivity.py --jobs 2` on this bias_gen, every one of its 75 devices, which is `make bias_sensitivity` with two processes instead of three, and took 41.0 CPU minutes, 21 minutes on the clock. Shifts in percent of the tail current for one σ.

| devices | first bias_gen | one 60 fF capacitor | this bias_gen |
|---|---|---|---|
| reference | 16 fins, -8.14 | 96 fins, -4.16 | 96 fins, -4.38 |
| ratio device | 64 fins, +3.42 | 384 fins, +2.04 | 384 fins, +2.13 |
| NMOS diode | 2 gates of 1 fin: nndiode_drain_end -11.98, nndiode_source_end -4.21, together 12.70 | 8 gates of 8 fins: nndiode_8 -2.31, nndiode_7 -1.30, together 3.01 | 8 gates of 8 fins: nndiode_8 -2.31, nndiode_7 -1.29, together 3.01 |
| NMOS core mirror | 2 gates of 1 fin: nnmirror_drain_end +4.17, nnmirror_source_end +1.68, together 4.50 | 8 gates of 8 fins: nnmirror_8 +1.00, nnmirror_7 +0.55, together 1.29 | nnmirror_8 +1.04, nnmirror_7 +0.57, together 1.35 |
| NMOS pbias branch | 2 gates of 1 fin: nnbranch_drain_end +9.12, nnbranch_source_end +3.36, together 9.72 | 8 gates of 16 fins: nnbranch_8 +1.25, nnbranch_7 +0.68, together 1.61 | nnbranch_8 +1.25, nnbranch_7 +0.67, together 1.60 |
| pbias diode | 2 gates of 16 fins: npdiode_drain_end -5.97, npdiode_source_end -4.07, together 7.23 | 2 gates of 64 fins: npdiode_2 -3.10, npdiode_1 -2.11, together 3.75 | npdiode_2 -3.08, npdiode_1 -2.10, together 3.73 |
| switched-capacitor switches | 2 devices: nswitcha +0.08, nswitchb +0.07, together 0.11 | 2 devices: nswitcha +0.08, nswitchb +0.08, together 0.11 | 4 devices: largest +0.016, together 0.022 |
| start-up kick and nbias pull-down | 2 devices: nnoff -0.02, nkick +0.01, together 0.02 | 2 devices: nnoff -0.02, nkick +0.01, together 0.02 | 2 devices: nnoff -0.022, nkick +0.006, together 0.023 |
| phase NANDs, buffers and drivers | in the next row | not run | 16 devices: largest +0.041, together 0.078 |
| logic, enable and start-up sense | largest 0.19, together 0.34 | not run | enable and start-up sense, 9 devices: largest 0.009, together 0.012 |
| lck NAND, divider and its hold | none | none | 16 devices: largest 0.005, together 0.010 |
| root sum of squares | 20.160 | 6.988 | 7.151 |
| tail current (uA) | 38.91 | 40.06 | 40.47 |
| bias_gen power (uW) | 46.6 | 97.54 | 90.12 |

The tails' current moves by 7.15 % for one σ of bias_gen's mismatch at ss, inside the 8 % of design review V1, against 6.99 % with one 60 fF capacitor and 20.16 % with the first bias_gen. With settled capacitors the reference's share grew from 4.16 to 4.38 % and the switches' fell from 0.11 to 0.02 %. The reference, now 96 fins at half the pair's density, and the pbias diode, now the tail's size, take the largest shares. In each NMOS stack the drain-end gate moves the current most, so the stacks grew in gates and fins together, which keeps their W/L and nbias. The 200-draw run at tt (Mismatch) shows a larger effect there: the 50 groups' mean gain spreads by 10.5 % (σ), of which the pairs' own gain spread (5.1 % a pair) explains 2.5 %, which leaves about 10.2 % from bias_gen. At tt the devices run in weaker inversion at a lower temperature, so each millivolt of threshold moves more current than at ss, and the tails' current from bias_gen's mismatch exceeds 8 % there. The third run shifted every device: no logic, enable or start-up device moves the current by more than 0.05 %. bias_gen takes 90.1 uW at ss against 46.6 uW in the first design, because the core carries twice its current, the pbias branch carries one tail's current instead of a quarter, and the switch drivers doubled. With the single capacitor it took 97.5 uW, and the difference was not broken down. The second run took 16.6 CPU minutes, one process.

## Results

Schematic, on this machine with other runs sharing it. The tt, ss and ff columns are this design, from `signoff sim signoff/read_slice.toml integrator --corner CORNER --out build/sim_int_CORNER`, with bias_gen's lck through the same buffer as the phases onto 4 fF × wire × cscale, as in benches/blocks.py. The columns marked * are the bias_gen with one 60 fF capacitor and lck through two kit inverters with no wire, the crossed corners from `SIGNOFF_CORNER=CORNER python3 benches/integrator.py`. The crossed corners were not rerun with this bias_gen. The bench takes win_b, dump and sclk from window_gen, wired as path 0 of the lane, on four quadrature phases from PWL sources through a copy of the divider's two-stage output buffer (7 p and 6 n fins, then 28 p and 24 n fins). Each phase carries the lane's 4 fF of wire, 2.5 fF for the retimer and demux gates and the inputs of three more window_gen instances wired as paths 1 to 3. dq comes from a 40 ohm source with 20 ps edges. The real slicer loads the outputs and decides on them, and the held value is read at sclk's rising crossing. The three runs took 214, 244 and 248 CPU seconds at tt, ss and ff.

| figure | tt | ss | ff | tt* | ss* | ff* | ss_cold* | ff_hot_low* | ff_slow_passives* | ss_fast_passives* | ss_high_vddq* |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gain at the decision | 1.132 | 1.113 | 1.027 | 1.204 | 1.102 | 1.163 | 1.153 | 1.115 | 1.311 | 1.064 | 1.095 |
| held at ±190 mV, worst sign (mV) | 79.3 | 104.7 | 62.0 | 85.6 | 103.3 | 71.9 | 78.9 | 94.0 | 85.5 | 95.5 | 102.0 |
| deviation from the small-signal line at 190 mV (%) | 63.1 | 50.4 | 68.2 | 62.5 | 50.6 | 67.4 | 63.9 | 55.6 | 65.6 | 52.7 | 50.9 |
| smallest slope over the gain | 0.019 | 0.086 | 0.008 | 0.020 | 0.085 | 0.009 | 0.014 | 0.057 | 0.011 | 0.072 | 0.084 |
| mid-window step error (%) | 7.5 | 12.8 | -1.9 | 8.1 | 12.6 | 0.7 | 14.8 | 3.0 | 11.7 | 4.7 | 12.7 |
| history, preceding bit flipped (mV) | 6.10 | 3.98 | 9.88 | 6.22 | 3.95 | 9.91 | 2.45 | 9.17 | 4.00 | 8.27 | 3.92 |
| PRBS7 held eye on the windows, no channel (mV) | 154.2 | 195.8 | 117.4 | 165.7 | 193.3 | 136.6 | 150.5 | 176.9 | 167.3 | 175.6 | 194.2 |
| lowest 1 and highest 0 of that eye (mV) | 74.1, -80.1 | 94.7, -101.1 | 52.1, -65.3 | 79.7, -86.0 | 93.5, -99.8 | 61.7, -74.9 | 72.3, -78.1 | 82.8, -94.1 | 79.8, -87.5 | 82.6, -93.0 | 93.3, -100.9 |
| tail source-drain margin, worst of vref and vref ± 190 mV (mV) | 125.1 | 82.8 | 166.9 | 119.8 | 84.0 | 159.2 | 73.4 | 133.4 | 143.4 | 104.7 | 64.1 |
| on-side margin, dq at 0 V for a whole window (mV) | 148.2 | 39.4 | 189.8 | 141.0 | 41.6 | 179.9 | 161.3 | 65.7 | 165.3 | 58.4 | 40.9 |
| on-side output, dq at 0 V (mV) | 79.1 | 104.7 | 60.9 | 85.8 | 103.2 | 71.6 | 78.9 | 94.2 | 86.8 | 94.3 | 103.7 |
| common mode at dq = vref (mV) | 39.4 | 49.2 | 32.6 | 42.4 | 48.5 | 37.4 | 37.5 | 47.4 | 43.4 | 45.4 | 48.0 |
| outputs at the next window's start (mV) | 7.7 | 8.7 | 8.7 | 7.7 | 8.7 | 8.7 | 7.3 | 8.0 | 7.6 | 9.0 | 8.7 |
| window at the pin (ps) | 78.41 | 78.84 | 78.14 | 78.41 | 78.84 | 78.14 | 78.53 | 78.34 | 78.18 | 78.89 | 78.84 |
| power, three blocks (uW) | 118.8 | 129.4 | 122.1 | 133.9 | 136.2 | 142.3 | 116.0 | 137.0 | 162.4 | 120.0 | 137.3 |
| bias settling from enable, 1 % (ns) | 1.74 | 1.67 | 1.75 | 1.64 | 1.72 | 1.56 | 1.85 | 1.58 | 1.44 | 1.89 | 1.72 |

With this bias_gen the gain is 1.132, 1.113 and 1.027 at tt, ss and ff, 1.10 to 1 over the three, and every integrator row holds at the three corners. At tt and ff the gain fell from 1.204 and 1.163, because the tails now carry less current there for the same current at ss (lck drive). The ss gain rose from 1.102 to 1.113. The crossed corners were not rerun with this bias_gen, so its spread over the eight corners is not measured. With the previous bias_gen the gain spanned 1.064 (ss_fast_passives) to 1.311 (ff_slow_passives), 1.23 to 1. On the same bench the 32-fin pair with the previous window_gen gave 0.789 at ss, because the integrator's own window closed 13.5 ps after sclk rose, so the slicer decided before the window ended (doc/failures.md). Two changes took the gain up: the 48-fin pair raises gm/ID at the same tail current (0.872 at ss with the previous window_gen), and the window drivers grown to 16 fins (doc/block_benches.md, Window edges) close the window about 3.5 ps before sclk rises, so the decision holds the whole window. With the previous bias_gen the tail kept 64.1 mV of margin at ss_high_vddq, where vref is 20 mV higher than at ss, and 73.4 mV at ss_cold, and the on-side margin was lowest at ss_high_vddq (40.9 mV). With this bias_gen the on-side margin at ss is 39.4 mV against 41.6 mV, from the 1 % more current there. The history is highest at ff (9.88 mV, against at most 10 mV) and the smallest slope is lowest there too (0.008), so ff holds the least room on both rows. The three blocks take 129.4 uW at ss against 136.2 uW with the previous bias_gen.

The model's voltage budget at ss (`signoff sim signoff/read_slice.toml blocks --corner ss`, model on schematic block runs with this bias_gen) ends at 74.7 mV of held eye after the trimmed offset and the noise at 1e-12, 14.7 mV above the 60 mV limit (row model_budget_margin), with a transfer gain of 1.09 and a worst-case held eye of 112.0 mV. The same budget keeps 4.75 mV at tt and ends 7.5 mV under the limit at ff, where the row does not judge it and the transfer gain is 1.00 (doc/model.md).

The figures mean the following. The gain is outp less outn at the decision over the window average of dq less vref, from windows at vref ± 10 mV. The history is the largest change of a held value for ±50 mV when the bit before its window changes from +190 mV to -190 mV, with the change on the window's opening edge as in the lane. The step error is the held value of a window whose input steps from -150 to +150 mV at its middle, against the mean of the two steady held values, in percent of half their span. The PRBS7 eye drives the pad with full-swing PRBS7 (seed 0x5A) and takes every fourth bit on the window, which is the lane's held eye without the channel. The tail margin is the tail stack's source-drain voltage less 2·ID/gm of its drain-end device, the worst over each window. The on-side margin is the dq device's source-drain voltage less 2·ID/gm where the steering switches open with dq at 0 V, so the switch drop counts against it.

## Mismatch

`python3 benches/integrator_mismatch.py` draws delvtrand on every device of one integrator and its slicer with σ = 30 mV/√fins, 200 draws from seeds 1000 to 1199 at tt, several draws side by side in each deck. Four pairs share one bias_gen, as the four paths of a slice do, and each group's bias_gen is drawn as well, group g from seed 3000 + g, so the 200 draws carry 50 bias_gen draws. The spread of the groups' mean gain is the gain spread from bias_gen's mismatch, with a quarter of the integrators' own gain spread in it. A staircase of dq in 9 mV steps to ±99 mV gives each draw's gain and integrator offset from the held values, and the slicer's trip from its decisions. The offset of the pair is the dq level at which q flips, the integrator's offset plus the slicer's trip over the gain. The 9 mV step adds at most 2.6 mV rms of quantisation to the slicer's share.

The slicer was redesigned for offset (circuits/slicer.sp). The first column is the slicer with a 16-fin pair, the second the present slicer on the previous integrator (32-fin pair) with bias_gen undrawn, and the third this design with bias_gen drawn (`SIGNOFF_CORNER=tt python3 benches/integrator_mismatch.py --jobs 2 --per-deck 52`, four decks of 52, 52, 52 and 44 draws), all from this bench on this machine (schematic).

| figure, 200 draws at tt | first slicer | this slicer, previous integrator | this design, bias_gen drawn |
|---|---|---|---|
| offset σ of integrator plus slicer | 35.2 mV | 12.5 mV | 11.7 mV |
| worst offset | at least 103.5 mV | 40.5 mV | 40.5 mV |
| mean offset | not recorded | 2.0 mV | 4.5 mV |
| draws beyond the ±104 mV staircase | 3 (counted at the edge, so σ and the worst are lower bounds) | 0 | 0 |
| integrator's own σ | 7.0 mV | 7.0 mV | 5.7 mV |
| slicer's share σ, its offset over the gain | 33.0 mV | 10.9 mV | 10.3 mV |
| slicer's offset σ at its own input (share times gain) | about 34 mV | 10.9 mV | 11.2 mV |
| mean gain | 1.041 | 0.999 | 1.086 |
| decisions out of order near the trip | 58 of 4,600, q read half a UI after sclk's rise | 0 of 4,600, q read in the dump UI | 0 of 4,600, q read in the dump UI |
| CPU time | 32.8 minutes, two processes | 75.7 minutes, two processes | 114.0 minutes, two processes, 59 minutes on the clock |
| gain σ of the 50 groups' means, from bias_gen | not drawn | not drawn | 10.47 % of the mean gain |
| lowest and highest group mean gain | not drawn | not drawn | 0.8064 to 1.365 |

The requirement divides the slicer's share by the lowest gain over the corners. The lowest gain on window_gen's windows is 1.064 at ss_fast_passives (Results), so the slicer's 11.2 mV at its input counts as 10.5 mV, and with the integrator's 5.7 mV the budgeted σ is 12.0 mV, inside 15 mV. With the previous window_gen the lowest gain was 0.866 and the budgeted σ 14.2 mV. The integrator's own σ fell from 7.0 to 5.7 mV with the 48-fin pair, whose σ alone is 6.1 mV. The staircase reads the gain on PWL windows at tt, 1.086 on average. The 50 bias_gen draws spread the groups' mean gain by 10.47 % (σ), which also holds a quarter of the integrators' own gain spread.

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
| current source saturated with 50 mV at ss over vref ± 190 mV, also with vddq high (ss_high_vddq) | 82.8 mV at ss, and with the previous bias_gen 64.1 mV at ss_high_vddq and 73.4 mV at ss_cold (not rerun) | yes at ss, crossings not rerun |
| window steers the drain currents, tail and sources still against the window | steering switches, no switch in the tail | yes, but the tail node follows dq (history up to 9.88 mV at ff, step error up to 12.8 % at ss, 14.8 % at ss_cold with the previous bias_gen) |
| full-steer output under the on-side ceiling with dq at 0 V, every corner and crossing | 39.4 mV at ss, and 40.9 mV at ss_high_vddq with the previous bias_gen (not rerun) | yes at tt, ss and ff, crossings not rerun |
| gain at the decision on window_gen's windows with the slicer load at least 0.85 at every corner | 1.113 at ss, lowest 1.027 at ff, and 1.064 at ss_fast_passives with the previous bias_gen (not rerun) | yes at tt, ss and ff, crossings not rerun |
| gain spread within 1.4 to 1 over the eight corners | 1.10 to 1 over tt, ss and ff (1.027 to 1.132), and 1.23 to 1 over the eight with the previous bias_gen | not measured over the eight with this bias_gen |
| bias gm follows C/T, switched capacitor from the 6.4 GHz clock | constant-gm core on lck | yes, with half of C following the process instead of cscale and the reference at half the pair's density |
| σ of the tails' current from bias_gen's own mismatch at most 8 % at ss (design review V1) | 7.15 % at ss (6.99 % with one 60 fF capacitor, 20.16 % in the first design), from the one-σ sensitivity run. At tt the 200 draws on the previous bias_gen give about 10.2 % of gain σ from bias_gen | yes at ss, not at tt |
| triode degeneration biased from the core | none | no, see Sizes |
| bias settled within 5 ns of enable at ss | 1.67 ns in the integrator bench, at most 1.81 ns at every corner and 4.31 ns with en during a supply ramp (bias_startup) | yes |
| tails' current independent of lck's drive (buffer or 3-fin inverter on 4 fF × wire × cscale) | within 0.04 % at tt, ss and ff and at ss with wire = 2 | yes |
| offset σ of integrator plus slicer at most 15 mV | 12.0 mV with the slicer's 11.2 mV over the lowest gain (1.064) and the integrator's own 5.7 mV, bias_gen drawn (draws on the previous window_gen and the previous bias_gen). With the lowest gain at 1.027 the same draws give 12.3 mV | yes, from draws at tt only, not rerun |

## The gain range of 1.3 to 3

The architecture first asked for a gain between 1.3 and 3 with the on-side device saturated at ff. At ff dq at 0 V lies 210 mV below vref, so a held difference of 1.3 times that pushes the on-side output above the PMOS's saturation limit (design review S2), and the first cut met neither. The range is replaced by what the lane needs: at least 0.85 at ss read at sclk with the slicer load, which holds the ss held eye at least 20 % above its 60 mV limit (the first lane held 63.8 mV at a bench gain of 0.70 read without the slicer), a spread within 1.4 to 1, and the on-side ceiling checked at every corner with ss binding. A compressive transfer lets the small-signal gain stay near 1 while the full-steer output stays under the ceiling.

## First cut and baseline

| gain, read at sclk with the slicer load | tt | ss | ff |
|---|---|---|---|
| first cut (l=40n and l=30n, no junction areas) | 0.698 | 0.599 | 0.756 |
| kit-true first cut (stacks of l=20n, junction areas) | 0.376 | 0.284 | 0.462 |
| this design with the first slicer | 1.089 | 0.960 | 1.056 |
| 32-fin pair, slicer grown for offset, PWL windows | 1.040 | 0.917 | 1.014 |
| 32-fin pair on window_gen's windows (doc/failures.md) | 0.940 | 0.789 | not recorded |
| 48-fin pair on the previous window_gen's windows | 1.020 | 0.872 | 1.034 |
| this design, window drivers of 16 fins, divider's buffered phases | 1.204 | 1.102 | 1.163 |
| lck divided by two in bias_gen, two settled 50 fF capacitors, lck through the buffer on its wire | 1.132 | 1.113 | 1.027 |

## Open

- The 200 draws ran at tt only, and on the previous window_gen. The offset bench of the sign-off run (benches/offset.py, doc/calibration.md) draws 64 paths at tt, ss and ff with the trim DAC: σ 13.4, 13.9 and 15.4 mV before trim in the sign-off run of e1d1691.
- The tail node still follows dq: the mid-window step error is 14.8 % at ss_cold (previous bias_gen) and the history 9.88 mV at ff, against the 10 mV of integrator_history.
- Half rate doubles only the ideal part of the capacitance, so the gain at 6.4 Gb/s is not equal to the full-rate gain. It was not simulated.
- The dump leaves the outputs 7 to 9 mV from 0 V at the next window.
- bias_gen draws about twice the power of the first design (90.1 uW against 46.6 uW at ss in the sensitivity bench), most of it in the core's current, the pbias branch's current and the larger switch drivers.
- At tt the 200 draws give about 10 % of gain σ from bias_gen's mismatch, above the 8 % met at ss.
- With the divided lck and two capacitors, the integrator bench ran at tt, ss and ff only. The crossed corners (`make crossed`), the 200-draw `make integrator_mismatch` (about 114 CPU minutes) and the blocks bench with the model's budget were not rerun with this bias_gen, so the gain spread over the eight corners, the offset σ and the ss budget still come from the previous bias_gen. The model's lane parameters follow bias_gen and need regenerating (`make parameters`).
