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
| code switches | nmos_lvt, 2·2^b fins | under 0.1 V at full current at ss, so the sources stay saturated (source 4 at 0.41 V against vdd 0.665 V in a probe run with 3 + 2 fins); 1, 1, 2, 4 and 8 fins left source 4 at 0.58 V and compressed code 31 by 20 % at ss |
| off-bit switches | pmos_lvt, 2^b fins | hold an off source near its on level, so its code switch leaks little into sum |
| sign switches | nmos_slvt, 16 fins | sum within 50 mV of the side at the full current of about 50 uA at ss |
| window switches | pmos_slvt, 8 fins, four | slvt holds the side at 0.34 V at full current at ss, so the sources keep their headroom; one 8-fin drain on each output |
| window and sign inverters | 3 and 1 fins | the off switches' gates; the sign is static |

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

The code sweep adds 65 windows to the transfer run, which took 218.2 CPU seconds at tt against 67.6 without it (run_transfer of benches/blocks.py at 2645588 and at 9fa4ad3, side by side on this machine), so the blocks bench grows by about 150 CPU seconds a corner; the whole bench printed 365 CPU seconds at tt on 7ce2c7b with other work beside it, against 342 in the sign-off run of 77b5815. The step follows the tails' current over gm: from ff to ss it spans 1.43 to 1, inside the 2.06 to 1 that 1.94 to 4 mV leaves. The largest step lies at code 0, whose held value comes from the level at 0 V, 0.3 to 0.4 mV of held value above the middle of codes -1 and +1 at each corner. The carries add no step of their own without mismatch.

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
