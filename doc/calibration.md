# Offset calibration

Each of the four paths cancels its own input-referred offset, integrator plus slicer, with a signed current DAC on its integrator outputs. Calibration runs while the bus is idle. The logic raises cal and local_clock together: cal_switch ties the pad to vref, and clock_select feeds the delay line from the controller's local 6.4 GHz clock, since the DRAM sends no strobe. After CAL_WAIT word clocks, when vref has settled, the logic takes the path's decisions and searches the sign and then each code bit from the top (train_seq, doc/logic.md). The DAC adds a current to one output while the window is open, so it shifts the held difference as a dq offset would, and its step in dq is the DAC current over the pair's gm. Its current sources copy the tails' stack at pbias, so the current follows the tails' current and the step follows the gain over the corners. The codes are static levels from the register block, one sign and five code bits a path.

## Trim DAC

circuits/trim_dac.sp. Five binary current sources are stacks of two PMOS at pbias, as the integrator's tail is. A code switch passes a bit's current to the node sum, and an off bit's current goes to vss through a PMOS of its own, so every source always carries its current and the code switch of an off bit sees almost no voltage. Two sign switches take sum to the plus or the minus side. On each side two PMOS with joined sources steer the current into the output while win_b is low and into vss otherwise, so the side, sum and the sources keep one level in and out of the window, as the integrator's drain steering keeps its tail node. Both outputs carry one window switch whatever the sign. The DAC has 30 device lines, so the four add 120 to the lane's device lines.

### Ports

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 0.7 V core supply |
| pbias | input | the tails' gate from bias_gen |
| win_b | input | the path's window from window_gen, current reaches an output only while it is low |
| sign | input | low adds the code's current to outp (outp less outn up, as dq above vref), high to outn |
| code0 to code4 | input | magnitude 0 to 31, code0 the least significant bit, active high |
| outp, outn | output | the integrator's outputs |

In read_slice.sp path P's DAC takes sign P and trimP_0 to trimP_4, after lck in the port list.

### Sizes

| device | size | reason |
|---|---|---|
| sources | pmos_lvt, stacks of 2·2^b (source end) and 3·2^b (drain end) fins, bit b | the tail's stack at pbias, so the current follows the tail's. 2 + 3 fins a step give 2.15 to 3.08 mV over ff to ss, inside 1.94 to 4 mV, where 3 + 3 fins gave about 3.9 mV at ss (probe run) |
| code switches | nmos_lvt, 2·2^b fins | under 0.1 V at full current at ss, so the sources stay saturated (source 4 at 0.41 V against vdd 0.665 V in a probe run with 3 + 2 fins). 1, 1, 2, 4 and 8 fins left source 4 at 0.58 V and compressed code 31 by 20 % at ss |
| off-bit switches | pmos_lvt, 2^b fins | hold an off source near its on level, so its code switch leaks little into sum |
| sign switches | nmos_slvt, 16 fins | sum within 50 mV of the side at the full current of about 50 uA at ss |
| window switches | pmos_slvt, 8 fins, four | slvt holds the side at 0.34 V at full current at ss, so the sources keep their headroom. One 8-fin drain on each output |
| window and sign inverters | 3 and 1 fins | the off switches' gates. The sign is static |

### Mismatch

With σ = 30 mV/√fins on each device, one σ of the least significant source's source end (2 fins) moves its current by 24 % at tt and its drain end (3 fins) by 15 %, and the most significant source's by 6.4 and 4.1 % (operating points of one stack with its gates at the tt pbias of 0.434 V and its drain at 0.33 V, probe decks not kept as a bench). The sources run at the tails' density, in weak inversion, so each device's share is near the weak-inversion gm/ID. The error of the step from code 15 to 16 is the most significant source's error less the sum of the four others, and the root sum of their absolute errors gives a σ of about 1.7 steps at tt and 1.1 steps at ss.

benches/trim_mismatch.py (`make trim_mismatch`) draws delvtrand on every device of 200 DACs and steps the code of each with its window open, its outputs at 50 mV and pbias at the corner's settled level, in a DC sweep. The current into outp gives each draw's steps over its mean step (schematic, `SIGNOFF_CORNER=CORNER python3 benches/trim_mismatch.py` on branch trim at 21923ec, seeds 5000 to 5199, two decks at a time, 21 CPU minutes at tt):

| figure, 200 draws | tt | ss | ff |
|---|---|---|---|
| σ of the step error from 15 to 16, in mean steps | 1.70 | 1.14 | 2.17 |
| worst step error from 15 to 16 | -4.74 | -3.13 | -6.21 |
| largest step over the mean step, worst draw | 5.42 | 4.09 | 6.46 |
| smallest step over the mean step, worst draw | -3.74 | -2.13 | -5.21 |
| draws with a step that falls (not monotonic) | 92 | 56 | 117 |
| mean step current | 1.132 uA | 1.523 uA | 0.906 uA |

That is far from the architecture's step error well under half a step: between 28 and 59 % of the DACs are not monotonic at some carry, and their largest step is several mean steps wide. A binary DAC at this current needs the area of long devices, because at a fixed current σ of a source's current falls as its stack grows longer, in proportion: with σ of the carry at a quarter of a step, each source's stack would be about 14 devices long, about 90 device lines a DAC against 30, and the four DACs would then hold about a quarter of the lane's device lines. The offset bench draws every device and shows what this does to the trimmed offset.

### Settling

At code 0 no current reaches sum, and sum and the side fall towards 0 V. In a blocks run at tt on a first version of the bench, never committed, which changed the code 1 UI before each window, held code 0 for four windows after code -1 and +1 for two, code 0 after code -1 read 1.30, 0.63, 0.41 and 0.31 mV of held value in four windows, the charge that sum held, and code +1 after code 0 read 1.24 and then 2.25 mV, where the settled value is about 2.6 mV: one step's current, about 1.1 uA, recharges about 5 fF to some 0.25 V. Between codes that both carry current the nodes move by tens of millivolts and settle within the 2 UI between a decision and the next window. The blocks bench therefore reads code 0 on the level at 0 V, where the DAC has sat at code 0 since power-up, holds +1 (after the sign change) and -31 (after the largest level) for three windows and reads the last, and fails when the last two differ by more than a tenth of a step. A search that reads a decision soon after leaving code 0 or changing the sign at a small code should wait about 1 ns.

### Results

Schematic, from the blocks bench's transfer run: integrator, trim_dac, window_gen, bias_gen and the slicer as load (benches/blocks.py, doc/model.md). After the levels dq stays at vref and the code steps from -31 to -1 and from +1 to +31. The held outp less outn at each decision, less the held value at code 0, over the same run's transfer gain, is the input-referred shift. Runs: `signoff sim signoff/read_slice.toml blocks --corner CORNER --out build/sim_blocks_CORNER` on branch trim at 12adb02 (the ss and ff runs on later commits whose circuits differ only in comments), one corner at a time with other work on the machine.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| largest step (trim_dac_step) | 2.95 mV, from -1 to 0 | 3.56 mV, from -1 to 0 | 2.66 mV, from -1 to 0 | at most 4 mV |
| smallest step | 2.09 mV, from -2 to -1 | 2.67 mV, from 0 to +1 | 1.80 mV, from -2 to -1 | |
| mean step, -31 to +31 (lane parameter trim_step_mv) | 2.404 mV | 3.076 mV | 2.152 mV | 1.94 to 4 mV |
| range, smaller side (trim_dac_range, trim_range_mv) | 74.4 mV | 95.2 mV | 66.7 mV | at least 60 mV |
| smallest step over the mean (trim_dac_monotonic) | 0.871 | 0.869 | 0.839 | at least 0 |
| step from 15 to 16 and from -16 to -15 | 2.65 and 2.42 mV | 3.42 and 3.21 mV | 2.38 and 2.09 mV | |
| transfer gain | 1.090 | 1.075 | 0.993 | |
| model's worst-case held eye, without and with the DAC | 102.6 and 100.7 mV | 112.0 and 109.9 mV | 86.7 and 85.7 mV | at least 60 mV |

In the sign-off run of e1d1691, on the merged tree with the calibration switch's vref_gen (3 pF and the switched 2 kΩ pair), the same bench printed a largest step of 3.22, 3.63 and 3.14 mV, a smallest of 1.93, 2.59 and 1.57 mV, a range of 74.0, 95.0 and 66.1 mV and a smallest step over the mean of 0.80, 0.84 and 0.73 at tt, ss and ff, so every trim row still holds. The mean steps (2.399, 3.074 and 2.145 mV) moved by under 0.01 mV. The steps next to code 0 moved most: code 0 held 0.81, 0.80 and 0.75 mV at tt, ss and ff, about 0.7 mV above the middle of codes -1 and +1, where the table above has it near that middle. Code 0 is read on the 0 V level, earlier in the run than the sweep, so a shift of the held values between the two moves only those two steps. The cause of the shift was not isolated (doc/failures.md).

The code sweep adds 65 windows to the transfer run, which took 218.2 CPU seconds at tt against 67.6 without it (run_transfer of benches/blocks.py at 2645588 and at 9fa4ad3, side by side on this machine), so the blocks bench grows by about 150 CPU seconds a corner. The whole bench printed 365 CPU seconds at tt on 7ce2c7b with other work beside it, against 342 in the sign-off run of 77b5815. The step follows the tails' current over gm: from ff to ss it spans 1.43 to 1, inside the 2.06 to 1 that 1.94 to 4 mV leaves. The largest step lies at code 0, whose held value comes from the level at 0 V, 0.3 to 0.4 mV of held value above the middle of codes -1 and +1 at each corner. The carries add no step of their own without mismatch.

The DAC's load on the outputs, one 8-fin PMOS drain and 0.15 fF of wire on each, lowers the gain. In the integrator bench (`signoff sim signoff/read_slice.toml integrator --corner CORNER --out build/sim_int_CORNER`, branch trim at 678b522) with the DAC at code 0:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| gain, without and with the DAC | 1.132 and 1.116 (-1.4 %) | 1.113 and 1.091 (-2.0 %) | 1.027 and 1.013 (-1.4 %) | at least 0.85 |
| history (integrator_history) | 6.10 and 5.69 mV | 3.98 and 3.72 mV | 9.88 and 9.42 mV | at most 10 mV |
| on-side margin (integrator_headroom) | 148.2 and 148.7 mV | 39.4 and 41.1 mV | 189.8 and 191.4 mV | at least 0 |
| tail margin (integrator_tail_margin) | 125.1 and 125.1 mV | 82.8 and 82.9 mV | 166.9 and 166.9 mV | at least 50 mV at ss |
| smallest slope over the gain (integrator_monotonic) | 0.019 and 0.019 | 0.086 and 0.086 | 0.008 and 0.008 | at least 0 |
| power of the bench's blocks | 118.8 and 145.0 uW | 129.4 and 163.1 uW | 122.1 and 144.4 uW | |

The figures without the DAC are doc/integrator.md's at ss and ff, and at tt a rerun of the same bench without the DAC line on this branch, which gave the same 1.132. Every integrator row holds at the three corners with the DAC, integrator_history at ff with the least room (9.42 of 10 mV). The DAC draws its whole current at every code, because an off bit's current goes to vss: about 26 uW a path at tt and 34 uW at ss, about 100 uW for the slice at tt.

## Calibration switch

During offset calibration the bus is idle and the DRAM's driver is off, so the line floats at whatever level it was left, anywhere from 0 V to vddq. cal high closes cal_switch, which ties the pad to vref, so every path integrates zero input while train_seq takes its votes. The line and its bumps hold about 1 pF, and when the switch closes they share their charge with vref's node. vref must be back within 1 mV of vddq/2 at the first vote, which train_seq takes CAL_WAIT word clocks after cal rises (reset value 64, so 80 ns).

Charge sharing is the smaller problem. Once the pad is tied to vref, the pad's leakage flows into vref, mostly the disabled write driver's pull-down, whose gates sit at 0 V with 0.2 V across it. At ss that is about 0.25 µA, and the 10 kΩ pair of vref_gen alone turned it into 2.0 mV of error at the first vote (doc/failures.md). vref_gen therefore switches a second, 2 kΩ pair onto vref while cal is high. Together with the 10 kΩ pair this gives about 0.85 kΩ at tt, and the error at the first vote stays under 0.5 mV at every corner run. While cal is low the extra pair carries no current, so reading and idle cost what they did before.

The two switches of the extra pair both sit at vref, one above it and one below it, so their gates see the same drive. They carry the pair's current, and the lower one's source sits one drop below vref, so it conducts a little better than the upper one. The drops are kept to a few mV, and vref_gen alone with cal high sits 0.03, 0.05 and 0.02 mV below vddq/2 at tt, ss and ff (its operating point in a scratch deck, not kept as a bench).

| block | ports, in order |
|---|---|
| cal_switch | vdd vss cal dq vref |
| vref_gen | vddq vss vref cal |

| port | function |
|---|---|
| cal | high during offset calibration: cal_switch ties dq to vref, vref_gen switches in its 2 kΩ pair. A static register level, 0 V or vdd |
| dq | the pad |
| vref | vddq/2 for the four integrators |

read_slice takes cal as the port after lck and routes it to both blocks over an estimated 20 µm (4 fF × wire). cal_switch's vdd port carries no device and is there for the block's supply pin.

| device | size | reason |
|---|---|---|
| cal_switch nswitch | nmos_lvt, 16 fins | about 0.7 kΩ at ss with dq and vref near 0.2 V, so the line reaches vref in well under a ns. Off, 35 nA at ff and 105 °C with dq at 0 V. It adds about 0.65 fF to the pad |
| vref_gen rtop, rbottom | 10 kΩ × rscale | unchanged, 20 µA from vddq at tt, on in read and idle |
| vref_gen cdecouple | 3 pF × cscale | was 1 pF. The extra pair's switches leave about 7 fC on vref as cal falls, 2.3 mV at tt with 3 pF. Larger decoupling also keeps the pulse records of the blocks bench within their 0.5 mV drift limit (doc/failures.md) |
| vref_gen rtop_cal, rbottom_cal | 2 kΩ × rscale | 100 µA from vddq at tt while cal is high. 1 kΩ in parallel with 5 kΩ turns the pad's 0.25 µA at ss into about 0.3 mV |
| vref_gen ntop_cal, nbottom_cal | nmos_rvt, 192 fins | about 75 Ω at ss, so the two drops differ by under 0.1 mV. rvt rather than lvt because the lower switch leaks from vref while reading (23 nA at ss). With 64 fins the error at ss rose to 0.67 mV |

The extra pair costs about 40 µW from vddq at tt, and only while cal is high. While reading, vref_gen draws its 20 µA as before, plus the nA leakage of its open switches, so the read energy gains nothing measurable. That leakage leaves vref 0.23 mV below vddq/2 at ss and 0.36 mV at ff_hot_low while reading (row "vref with cal low" below, which includes cal_switch's own leakage with dq at 0 V).

### Bench

benches/calibration.py runs benches/calibration.sp twice at each corner, with the idle line left at 0 V and at vddq. The deck holds the five coupled lines of channel/interposer.sp. The victim's DRAM driver (40 Ω) holds the line at the start level until 1.5 ns and then turns off, which a bench switch at the DRAM end stands for, so from then on the DRAM end is open. The neighbours are parked low through their 40 Ω drivers. The pad carries the disabled write driver, cal_switch, the wires of read_slice.sp and the four integrators' gates as their measured capacitance: 3.83 fF on dq and 1.09 fF on vref for each integrator. These are the largest of tt, ss and ff (ss for both) from benches/calibration_gates.sp (`python3 benches/calibration.py --gates`), which steps dq and vref of one integrator biased by bias_gen with its window closed. The run starts from its operating point with cal low. cal rises through a 4-fin logic inverter at 2.5 ns and falls at 84 ns.

The bench prints vref less vddq/2 at the first vote, 64 word clocks after cal crosses vdd/2, the worse of both start levels in magnitude (vref_error_mv), and the current through the open switch while the DRAM driver holds the line at 0 V or vddq, the worse of both (switch_leakage_ua). It also prints how long vref takes to stay within 1 mV after cal rises, dq less vref at the vote, vref with cal low, and vref's kick after cal falls and its error 40 ns later. The integrators' own switching during the votes, the local clock and resistor mismatch are not in this bench. Each corner took about 5 CPU seconds.

### Results

Schematic. The tt, ss and ff columns come from `signoff sim signoff/read_slice.toml calibration --corner C --out build/sim_cal_C` on branch cal, and the crossed corners from `SIGNOFF_CORNER=C python3 benches/calibration.py` on the same tree. The pad capacitance comes from `SIGNOFF_CORNER=C python3 benches/calibration.py --pad` (1 GHz, worst of dq at 0 V, vddq/2 and vddq).

| schematic | tt | ss | ff | ss_cold | ff_hot_low | ff_slow_passives | ss_fast_passives | ss_high_vddq | ff at 105 °C |
|---|---|---|---|---|---|---|---|---|---|
| vref less vddq/2 at the first vote, worse start level (mV) | 0.051 | 0.317 | 0.030 | 0.053 | 0.458 | 0.021 | 0.288 | 0.356 | 0.452 |
| dq less vref at the first vote (mV) | 0.012 | 0.162 | 0.003 | 0.002 | 0.255 | 0.004 | 0.162 | 0.175 | 0.234 |
| vref within 1 mV from this long after cal rises (ns) | 14.4 | 20.6 | 10.5 | 18.9 | 11.7 | 18.9 | 11.6 | 21.5 | 11.9 |
| cal_switch off, current at dq of 0 V or vddq (µA) | 0.0014 | 0.0150 | 0.0007 | 0.0002 | 0.0353 | 0.0007 | 0.0150 | 0.0153 | 0.0359 |
| vref less vddq/2 with cal low (mV) | 0.013 | 0.228 | 0.005 | 0.003 | 0.360 | 0.007 | 0.152 | 0.232 | 0.367 |
| largest kick of vref after cal falls (mV) | 2.29 | 1.96 | 3.57 | 1.53 | 3.50 | 2.34 | 2.76 | 1.93 | 4.02 |
| vref less vddq/2 40 ns after cal falls (mV) | 0.171 | 0.430 | 0.060 | 0.247 | 0.272 | 0.376 | 0.136 | 0.427 | 0.285 |
| cal_switch's load on the pad, cal low (fF) | 0.65 | 0.64 | 0.67 | not run | 0.67 | not run | not run | not run | not run |
| CPU (s) | 5.6 | 5.0 | 5.6 | 6.2 | 5.7 | 6.1 | 5.7 | 5.5 | 6.5 |

vref is below vddq/2 in every case at the vote, because the pad's leakage pulls it down through the switch, and the error follows that leakage: it is largest hot and fast (ff_hot_low, ff at 105 °C) and smallest cold. The limit of 1 mV (own row cal_vref_error) leaves about twice the worst figure. The switch's own leakage is far below its 1 µA limit (own row cal_switch_leakage), because with dq at vddq its gate sits 0.2 V below its source, and with dq at 0 V only 16 lvt fins see 0.2 V. The ff at 105 °C column is the same bench with SIGNOFF_TEMP=105.

cal_switch adds 0.64 to 0.67 fF to the pad, against about 20.5 fF of the disabled write driver and 150 fF of bump and ESD. In the blocks bench, whose pulse run now carries cal_switch on the pad and vref_gen with 3 pF, the model's figures moved by at most 0.2 mV (`signoff sim signoff/read_slice.toml blocks --corner C`, model on schematic block runs, against `SIGNOFF_CORNER=tt python3 benches/blocks.py` on the tree before at tt and the sign-off run of 77b5815 at ss and ff):

| model on schematic block runs | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| worst-case held eye at byte width (mV) | 102.64 | 102.59 | 112.0 | 112.11 | 86.7 | 86.89 |
| voltage budget's margin (mV) | 4.75 | 4.70 | 14.66 | 14.81 | -7.52 | -7.36 |
| held eye at an estimated 1e-12 (mV) | 113.29 | 113.27 | 114.8 | 114.79 | 98.9 | 98.86 |
| held_eye_mv of model/lane_parameters (mV) | 112.4 | 112.4 | 126.1 | 126.1 | 94.07 | 94.09 |

The lane parameters at tt and ss came out as committed, and at ff the held eye moved from 94.07 to 94.09 mV, so model/lane_parameters/ff.toml was copied from that run, as `make parameters` does. The lane itself was not run with these circuits.

With every wire load doubled (`signoff sim signoff/read_slice.toml calibration --corner tt,ss,ff --at wire=2 --out build/sim_cal_wire2`, which `make wire2` now includes) vref at the first vote is 0.051, 0.317 and 0.029 mV from vddq/2 at tt, ss and ff, and the switch's leakage is unchanged.

The first vote at 64 word clocks is met at every corner run, with vref inside 1 mV after 10 to 21 ns. CAL_WAIT can stay at its reset value of 64.

When cal falls, the pair's switches put their channel charge on vref, which kicks it down by 1.5 to 4.0 mV. vref then returns through the 10 kΩ pair with a time constant of 15 ns at tt, and 40 ns later it lies within 0.43 mV of vddq/2 at every corner run. Whatever reads after calibration should leave vref that long. The 3 pF also takes about 75 ns to charge at power-up, five time constants, but vref stays on through idle, so idle exit does not wait for it.

## Clock select

During calibration the bus is idle and the strobe does not toggle, so circuits/clock_select.sp passes the controller's local 6.4 GHz clock to the delay line instead of the strobe. It sits between strobe_rx and delay_line in circuits/read_slice.sp. Each output is two tristate inverters on one node, the strobe's enabled while cal is low and the local clock's while cal is high. cko inverts ckb or lckb and ckob inverts ck or lck, so the outputs keep their inputs' phase. In every stack the select device sits next to the output, so the idle inverter's data devices switch only their own stack nodes behind two off devices and add no drive to the output. That matters because lck keeps running in every read burst to clock bias_gen. The block has 18 device lines.

One gate is the least delay a select can add. A transmission-gate multiplexer added only 1.3 to 2.7 ps, but it passed strobe_rx's long high time (0.55 to 0.67 ps) uninverted, and the delay line's cko came out 1.32 ps long at ss (doc/failures.md, Clock select). The inverting gate turns that long high time into a short one. The delay line makes cko about 0.8 ps longer than its input at tt, and cko's and ckob's errors sum to about 1.4 ps there, so the select moves ckob's error only against cko's. ckob's error sets the windows: the divider's phases rise on ckob's edges, which lag cko's by about 4.5 ps, so the windows alternate by ckob's duty error. The strobe branch's p to n ratio of 1.4 keeps ckob's error near its value without the select (0.45 ps at tt) while cko's stays within 1 ps at tt, ss and ff. With every wire load doubled strobe_rx's ck is only 0.17 ps long at ss, and cko reaches 1.04 ps there. A ratio of 1.37 fixed that but left ckob 1.02 ps long at ff with wire = 2 and the windows 0.3 ps wider at tt, so neither ratio holds the duty at every wire load.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | core supply |
| ck, ckb | in | strobe_rx's outputs |
| lck, lckb | in | the controller's 6.4 GHz clock and its complement |
| cal | in | static select: low passes ck and ckb, high passes lck and lckb |
| cko, ckob | out | the selected clock in phase with ck or lck, and its complement, to delay_line's cki and ckib |

In read_slice the select pin is the port `local`, the outputs are cks and cksb, and lck and lckb each carry 4 fF of wire. The lane and blocks benches hold local at 0 V and drive lckb from the complement of lck's source through the same copy of the divider's output buffer.

| devices | fins | reason |
|---|---|---|
| select inverter | p 1, n 1 | static, drives only select gates |
| strobe branch, each n | 5 | one gate into the delay line's 9-fin input buffer |
| strobe branch, each p | 7 | p to n ratio 1.4: ckob's duty error, which sets the windows, near its value without the select, cko's within 1 ps |
| local branch, each n and p | 5 and 7 | as the strobe's, so the skew moves by about 0.5 ps over the corners |

ck and ckb each drive 12 fins of gate, where ck drove the delay line's 9-fin buffer before and ckb nothing. lck and lckb drive 12 fins each, beside bias_gen's 4 on lck.

### Results

The table holds `signoff sim signoff/read_slice.toml delay --corner C --out build/sim_delay_C_final` and, for the wire 2 columns, `--at wire=2 --out build/sim_delay_C_w2` (schematic), all at commit ac39b65, whose clock_select has the devices of the present one. The before rows are doc/blocks.md's earlier table of the same bench on the same delay line without clock_select (at tt, `signoff sim signoff/read_slice.toml delay --corner tt` on commit 9fa4ad3 gave the same figures). Every row of the delay bench is met in the three sign-off columns, clock_select_duty included. strobe_duty misses at ss with wire = 2 (1.036 ps at code 255, cko), listed in signoff/pending.

| delay bench with clock_select | tt | ss | ff | tt, wire 2 | ss, wire 2 | ff, wire 2 |
|---|---|---|---|---|---|---|
| clock_select_duty: worst duty error of cks and cksb passing lck, code 0 (ps) | -0.16 | -0.79 | +0.29 | -0.12 | -0.62 | +0.30 |
| duty error of lck and lckb from the clock buffer (ps) | +0.47 | +0.89 | +0.32 | +0.52 | +0.88 | +0.37 |
| duty error of the delay line's cko and ckob on lck, code 0, no row (ps) | +1.17 | +0.52 | +1.32 | +0.92 | +0.30 | +1.27 |
| lck pulses lost before cko | 0 | 0 | 0 | 0 | 0 | 0 |
| delay from lck and lckb, both edges (ps) | 9.04 | 12.79 | 6.86 | 10.61 | 15.49 | 7.76 |
| select_delay_ps: delay from ck and ckb, both edges (ps) | 9.60 | 13.60 | 7.20 | 11.50 | 16.80 | 8.28 |
| duty error of cks and cksb passing the strobe (ps) | +0.18 | +0.27 | +0.29 | +0.15 | +0.68 | +0.18 |
| select_coupling_ps: spread of that delay with lck crossing the strobe (ps) | 0.018 | 0.038 | 0.016 | 0.017 | 0.026 | 0.016 |
| clock_select power with lck running (mW) | 0.016 | 0.015 | 0.019 | 0.018 | 0.017 | 0.021 |
| strobe path delay of code 0 (ps) | 339.3 | 473.9 | 260.1 | 361.5 | 512.2 | 273.0 |
| the same before (ps) | 327.9 | 458.1 | 251.3 | 349.0 | 495.2 | 263.6 |
| strobe_duty: worst of cko and ckob, codes 0, 128 and 255 (ps) | +0.88 | +0.94 | +0.94 | +0.69 | +1.04 | +0.80 |
| the same before (ps) | +0.95 | +0.88 | +0.88 | +0.66 | +0.73 | +0.87 |
| ckob's duty error, worst code (ps) | +0.54 | +0.14 | +0.52 | +0.61 | -0.82 | +0.70 |
| strobe_lost_pulses from the idle state | 0 | 0 | 0 | 0 | 0 | 0 |
| largest and smallest step (ps) | 1.69, 0.71 | 2.34, 0.91 | 1.30, 0.55 | 1.63, 0.69 | 2.08, 0.86 | 1.28, 0.49 |
| range (ps) | 199.4 | 264.1 | 162.1 | 204.9 | 273.1 | 165.4 |
| strobe_rx, clock_select and delay_line power (mW) | 1.55 | 1.34 | 1.86 | 1.66 | 1.46 | 1.96 |
| CPU of the bench (s) | 725 | 753 | 775 | 759 | 747 | 789 |

The strobe path's delay grows by 11.4 ps at tt, 15.8 ps at ss and 8.8 ps at ff, of which the select's own hop is 9.6, 13.6 and 7.2 ps and the rest the heavier load on ck and ckb. The select's own duty error on lck leaves 0.21 ps to its row at ss, where the clock buffer's +0.89 ps comes through inverted. The delay line adds its own error to the local clock, so cko's duty error in calibration reaches 1.32 ps at ff. No row holds it. The lck pulses are counted at the delay line's cko, so every pulse passed both blocks.

The blocks bench's strobe run of the whole read slice (`signoff sim signoff/read_slice.toml blocks --corner tt --out build/sim_blocks_tt_5757` at commit ac39b65, model on schematic block runs) gave a fixed delay of 397.32 ps against 385.96 ps on commit 9fa4ad3 (the same command), a code step of 0.7858 ps against 0.7855 ps, and a window width error of 0.58 ps against 0.43 ps, as ckob's duty error at tt rose from 0.45 ps to 0.54 ps. The centre code of the model's bathtub moved from 8 to 93, one UI less the 11.4 ps. The same command at ss and ff (commit c316580) gave 396.27 and 308.27 ps against 536.9 and 299.3 ps in doc/model.md. At ss the strobe path's power-up wave now reaches the divider after rst's release and opens a window before the first strobe edge, so that run pairs each window with the strobe edge a period earlier (about 536.9 + 15.8 - 156.25 ps, doc/failures.md). The lane was not run with the select, and the committed lane parameters (model/lane_parameters) were not rebuilt.

The delay bench took 728.6 CPU seconds at tt before (commit 9fa4ad3) and 725.2 s with the select (commit ac39b65), and 861.1 and 875.5 s in two other runs with the select (commits a9e64ef and bb05436) while the machine was more loaded. Measured back to back on one machine state, the three static runs took 78.3 s without the select and 89.8 s with it and the crossing lck, and the local run takes 17.5 s, so the select adds about 30 CPU seconds of static and local runs a corner besides its 18 device lines in the sweep and the idle runs.
## Offset bench

benches/offset.py measures the input-referred offset of integrator plus slicer before and after trim on the schematic, 16 fixed seeds of four paths at each corner, for the rows offset_trimmed (offset.trimmed_max_mv, at most 10 mV) and offset_samples (offset.paths, at least 64). It runs as `signoff sim signoff/read_slice.toml offset --corner C`, its deck is benches/offset.sp and its controller benches/offset_control.v.

### Method

One deck holds one seed: bias_gen, cal_switch and four paths of window_gen, integrator, trim_dac and slicer. Every device of these blocks carries delvtrand drawn with σ = 30 mV/√(fins × fingers) from the seed (11000 to 11015, the same at every corner), by the drawing code of benches/window_mismatch.py. The decks run side by side, OFFSET_JOBS processes at once (4 unless set). The quadrature phases and bias_gen's lck come from PWL sources through copies of the divider's output buffer, with the lane's wire and gate loads. vref is an ideal source at vddq/2, and the offset is measured against it. cal is high throughout, so cal_switch ties the pad, with its 10 fF of wire, to vref. The channel and the write driver are not in the deck. Each path's dq pin is the pad plus its own bench source in series (a B source in 0.5 mV units), so the four paths search and step at once.

A transient has no noise, so every vote of train_seq's majority would give the same decision. The bench therefore takes one decision for each step of train_seq's search: the sign at code 0, code bits 4 to 0 from the top (a bit is kept unless the trim overshot), and train_seq's last look at the next code up, which steps back where that code overshoots. The search runs inside the one transient in the bench's controller, a d_cosim module under Icarus. It reads each path's q 117 ps (1.5 UI) after that path's sclk rises, in the dump UI, and drives each sign and code pin through one kit inverter. After the search the controller finds the dq at which the trimmed path's decision flips, by a successive approximation of the path's own source over ±16 mV: a short staircase whose steps follow the decisions. The bench replays the search on the decisions it reads and fails when any window's pins differ from it.

| windows of each path | code | dq less vref | use |
|---|---|---|---|
| 3 | 0 | 0 | settling after the start, not used |
| 1 | 0 | 0 | sign: the decision at code 0 sets the sign |
| 1 | 0 | +8 mV | gain, held value only |
| 3 | 16 | 0 | bit 4, decided in the third window, because the DAC settles for about 1 ns after code 0 (trim DAC, Settling) |
| 1 each | search | 0 | bits 3 to 0 |
| 1 | next code up | 0 | train_seq's look at the next code up |
| 2 | final | 0 | first staircase step, decided in the second window after the last code change |
| 1 each | final | the staircase | four more staircase steps, which leave a 1 mV interval |

A seed's transient is 19 windows of each path, 6.43 ns. bias_gen starts from its settled levels at the same corner: a settling run of the same deck without draws, with the supplies ramped from 0 V, runs for 6.25 ns in the same bench run, and each seed's deck starts with .ic on pbias, nbias, pcore and degen at its final values. Nothing of it is kept.

The figures of each path:
- After-trim offset: the middle of the 1 mV interval of dq less vref in which the trimmed path's decision flips. dq less vref is the measured window average of the path's dq pin less vref, not the source's set level. A path that never flips inside the ±16 mV staircase is reported at its edge, which fails the row, so a path left at 12 mV fails it. A path beyond the trim range keeps its code at 31 and is reported with its after-trim offset.
- Pre-trim offset: the after-trim offset plus the trim's shift, which is the held value at the final code less the held value at code 0, both at vref, over the gain from the code 0 windows at vref and 8 mV above. This is the integrator's offset from the held values at code 0 plus the slicer's trip, the held value at which the staircase's decisions flip, over the gain. It assumes that the slicer's trip, as a held difference, does not move with the code.
- Bracket: between 0 and the shift from the final code to the other of the last two codes, from their held values at vref. It is printed beside the after-trim offset as a cross-check only, and is open where the decisions of the two codes at vref agree.

offset.trimmed_max_mv is the largest after-trim magnitude over every path of every seed, offset.paths counts the paths measured, and the bench prints each path's row, the σ of the pre-trim offsets, the number of after-trim offsets outside their bracket by more than 0.5 mV, and its CPU.

### Results

Schematic, `signoff sim signoff/read_slice.toml offset --corner C` at eae9469 for tt and ss (two processes) and at 9df8d50 for ff (three processes), wire = 1, 16 seeds of four paths at each corner. 9df8d50 differs from eae9469 only in the operating point's options (1 Tohm from every node to ground in place of noopiter, doc/failures.md), without which two seeds at ff found no operating point. tt rerun at 9df8d50 (three processes) printed the same table, one gain 0.001 apart, in 1742 CPU s. The sign-off run of e1d1691 printed the same worst after-trim offsets (6.505, 7.456 and 9.475 mV), 64 paths and pre-trim σ at each corner.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| paths measured (offset.paths) | 64 | 64 | 64 | at least 64 |
| worst after-trim offset (offset.trimmed_max_mv) | 6.505 mV, seed 11006 path 2 | 7.456 mV, seed 11000 path 2 | 9.475 mV, seed 11006 path 2 | at most 10 mV |
| paths that never flip inside ±16 mV | 0 | 0 | 0 | |
| paths at code 31 | 0 | 0 | 0 | |
| highest code | 11 | 9 | 15 | 31 |
| σ of the pre-trim offsets | 13.43 mV | 13.88 mV | 15.40 mV | 15 mV (architecture's budget) |
| largest pre-trim offset | 31.63 mV | 32.12 mV | 35.68 mV | |
| gain at code 0, lowest to highest | 0.863 to 1.349 | 0.893 to 1.194 | 0.735 to 1.338 | |
| flip intervals, narrowest to widest | 0.84 to 1.15 mV | 0.77 to 1.26 mV | 0.90 to 1.10 mV | 1 mV set |
| after-trim offsets outside their bracket by more than 0.5 mV | 0 | 0 | 1 | |
| open brackets | 12 | 15 | 9 | |
| largest bracket, one code step at the path's final code | 10.20 mV | 9.81 mV | 25.05 mV | |
| pbias's move over the settling run's last 2 ns | -0.042 mV | -0.040 mV | -0.031 mV | |
| CPU of the bench | 1682 s (28.0 minutes) | 1696 s (28.3 minutes) | 1558 s (26.0 minutes) | 12 minutes (run plan) |

Every path's row (pre-trim offset, sign, code, after-trim offset, flip interval, bracket and gain) is in the bench's output. The row offset_trimmed is met at every corner, with 3.5 mV to spare at tt, 2.5 mV at ss and 0.5 mV at ff, and offset_samples with 64 paths.

The worst paths are set by the trim DAC's mismatch at a carry, not by the search. Seed 11006 path 2 is the worst at tt and ff: it ends at code 3, 6.5 mV short of zero at tt and 9.5 mV at ff, because the step from code 3 to code 4 moves it by 10.2 and 11.9 mV against a nominal step of about 3.5 mV. At ss seed 11000 path 2 ends at code 7, 7.5 mV over zero, where code 8 is 9.8 mV further. The largest one-code step at a final code is at ff, seed 11009 path 1: code 15 to 16 moves it by 25 mV. That path's offset of -29.9 mV lands 2.5 mV from zero at code 15, but a path whose offset fell in that step would be left up to 25 mV off. The trim DAC's own estimate of the carry's σ, 1.1 to 1.7 steps (trim DAC, Mismatch), is of this size. The 16 seeds meet the row at every corner, by 0.5 mV at ff, and do not show that the DAC holds it for every path of a larger population.

The flip intervals are set to 1 mV but measured on the window averages of dq less vref, which move by up to about 0.15 mV from the set levels where another path's source steps on the shared pad, so the intervals are 0.77 to 1.26 mV wide and each figure lies within 0.63 mV of its flip. At ff one after-trim offset lies outside its bracket by more than 0.5 mV (seed 11011 path 0, 4.49 mV against 0 to 3.93 mV), so a search decision or held value there was still off by about 0.6 mV, from settling or from the slicer's trip moving with the code. Its figure is the staircase's. A bracket is open where the decisions at the last two codes agree at vref. That happened on 9 to 15 paths a corner, whose after-trim offsets are at most 1.55 mV, where the search's decision at one of the two codes and the staircase's first decision at the final code disagree by about the size of those effects. The pre-trim σ of 13.4, 13.9 and 15.4 mV at tt, ss and ff is above the 11.7 mV of the 200-draw run at tt (doc/integrator.md, Mismatch), which had no trim DAC, window_gen or cal_switch drawn, and 64 paths give σ only to about ±9 %. At ff it is at the architecture's 15 mV budget. The held values at code 0 still move by up to 0.55 mV between the last settling window and the sign window on path 2, whose window is open while the phases rest before the first cycle, so its gain can be a few per cent off and its pre-trim offset about 1 mV.

### Time step

`make offset_step` runs seed 11000 at tt with a 2 ps and a 1 ps maximum step side by side. At 52415ae, which had two settling windows and decided the staircase's first step in one window, both runs took the same sign and code on every path, the after-trim offsets moved by at most 0.0007 mV and the pre-trim offsets by at most 0.011 mV. The largest move of a step window's held value was 0.104 mV, on path 2's top bit at code 16 with 40 mV held, far from its trip. Every other held value moved by at most 0.075 mV. The bench keeps the 2 ps step. The deck's circuit and step are unchanged since, apart from the operating point's options at 9df8d50, and the check was not rerun.

### CPU

The bench took 28.0 CPU minutes at tt and 28.3 at ss (26.0 at ff, three processes), against the run plan's 12 a corner and design review R4's 10. In the sign-off run of e1d1691, with four processes a corner beside the lane's, it printed 31.7, 30.5 and 31.4 CPU minutes. The settling run takes 85 to 88 s of it, and each seed about 100 s for its 6.43 ns, about 15.6 CPU s a simulated ns for the deck's 540 device lines (bias_gen 75, four trim DACs 120, four slicers 100, four integrators 96, four window_gens 80, phase, lck and pin drivers 68, cal_switch 1) with 2 ps steps. Twelve minutes would need about 40 s a seed, a 2.6 ns transient at this cost. The transient is set by the search itself: 19 windows of each path, of which three settle the start, two wait for the DAC after code 0 and one before the staircase. The parts that could go are the settling windows (with a cleaner rest state of the phases), the top bit's wait (with a DAC that settles faster after code 0), and the window_gen copies (driving win_b, sclk and dump from kit inverters instead, about 50 device lines). None of these was tried.

### Not done

- ss was not rerun at 9df8d50, and no corner was run with every wire load doubled or at the crossed corners.
- vref is ideal, and the pad carries only its wire and cal_switch: vref_gen, the channel, the pad's ESD and the disabled write driver are not in the deck.
- train_seq's votes are not in the transient: one decision serves each step, and train_seq's own search with its votes is left to the logic bench on the model.
- The pre-trim offset assumes that the slicer's trip as a held difference does not move with the code, and the bracket is only a cross-check.
- The bench's CPU is over the run plan's budget (above), listed in signoff/pending.
