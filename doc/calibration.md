# Offset calibration

Each of the four paths cancels its own input-referred offset, integrator plus slicer, with a signed current DAC on its integrator outputs. While calibrating, the logic holds dq at vref, takes the path's decisions and searches the sign and then each code bit from the top (train_seq, doc/logic.md). The DAC adds a current to one output while the window is open, so it shifts the held difference as a dq offset would, and its step in dq is the DAC current over the pair's gm. Its current sources copy the tails' stack at pbias, so the current follows the tails' current and the step follows the gain over the corners. The codes are static levels from the register block, one sign and five code bits a path.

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
