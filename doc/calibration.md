# Calibration blocks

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
