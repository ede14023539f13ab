# Calibration blocks

## Clock select

During calibration the bus is idle and the strobe does not toggle, so circuits/clock_select.sp passes the controller's local 6.4 GHz clock to the delay line instead of the strobe. It sits between strobe_rx and delay_line in circuits/read_slice.sp. Each output is two tristate inverters on one node, the strobe's enabled while cal is low and the local clock's while cal is high. cko inverts ckb or lckb and ckob inverts ck or lck, so the outputs keep their inputs' phase. In every stack the select device sits next to the output, so the idle inverter's data devices switch only their own stack nodes behind two off devices and add no drive to the output. That matters because lck keeps running in every read burst to clock bias_gen. The block has 18 device lines.

One gate is the least delay a select can add. A transmission-gate multiplexer added only 1.3 to 2.7 ps, but it passed strobe_rx's long high time (0.55 to 0.66 ps) uninverted, and the delay line's cko came out 1.32 ps long at ss (doc/failures.md, Clock select). The inverting gate turns that long high time into a short one. The delay line makes cko about 0.7 ps longer than its input at tt, and cko's and ckob's errors sum to about 1.4 ps there, so the strobe branch's p to n ratio is set to bring them out about equal. The select moves ckob's error only against cko's, and ckob's error sets the windows: the divider's phases rise on ckob's edges, which lag cko's by about 4.5 ps, so the windows alternate by ckob's duty error. A ratio that kept ckob's error near its value without the select (0.45 ps at tt) left cko 1.04 ps long at ss with every wire load doubled.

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
| strobe branch, n select and n data | 5 and 6 | one gate into the delay line's 9-fin input buffer |
| strobe branch, p select and p data | 7 and 8 | p to n ratio 1.37: cko's and ckob's duty errors about equal |
| local branch, each n and p | 5 and 7 | edges about as fast as the strobe's, so the skew moves by about 0.5 ps over the corners |

ck and ckb each drive 14 fins of gate, where ck drove the delay line's 9-fin buffer before and ckb nothing. lck and lckb drive 12 fins each, beside bias_gen's 4 on lck.

### Results

The table holds `signoff sim signoff/read_slice.toml delay --corner C --out build/sim_delay_C` (schematic, wire = 1) with the present clock_select, at commit bb05436 for tt and at commit a9e64ef for ss and ff, whose local run took ten periods where bb05436 takes six (the local figures at tt agreed to four digits). The wire 2 columns come from `--at wire=2 --out build/sim_delay_C_w2B` at commit 9872263. The before rows are the same command at tt on commit 9fa4ad3, without clock_select, and doc/blocks.md's earlier table of the same bench on the same delay line for the other columns. Every row of the delay bench is met in every column, clock_select_duty included. The worst strobe_duty figure is ckob's in the wire 1 columns.

| delay bench with clock_select | tt | ss | ff | ss, wire 2 | ff, wire 2 |
|---|---|---|---|---|---|
| clock_select_duty: worst duty error of cks and cksb passing lck, code 0 (ps) | -0.16 | -0.79 | +0.29 | W2 | W2 |
| duty error of lck and lckb from the clock buffer (ps) | +0.47 | +0.89 | +0.32 | W2 | W2 |
| duty error of the delay line's cko and ckob on lck, code 0, no row (ps) | +1.17 | +0.52 | +1.32 | W2 | W2 |
| lck pulses lost before cko | 0 | 0 | 0 | W2 | W2 |
| delay from lck and lckb, both edges (ps) | 9.04 | 12.79 | 6.86 | W2 | W2 |
| select_delay_ps: delay from ck and ckb, both edges (ps) | 9.08 | 12.82 | 6.82 | W2 | W2 |
| duty error of cks and cksb passing the strobe (ps) | -0.17 | -0.29 | +0.11 | W2 | W2 |
| select_coupling_ps: spread of that delay with lck crossing the strobe (ps) | 0.011 | 0.037 | 0.011 | W2 | W2 |
| clock_select power with lck running (mW) | 0.016 | 0.015 | 0.019 | W2 | W2 |
| strobe path delay of code 0 (ps) | 338.7 | 473.0 | 259.7 | W2 | W2 |
| the same before (ps) | 327.9 | 458.1 | 251.3 | 495.2 | 263.6 |
| strobe_duty: worst of cko and ckob, codes 0, 128 and 255 (ps) | +0.83 | +0.55 | +0.77 | W2 | W2 |
| the same before (ps) | +0.95 | +0.88 | +0.88 | +0.73 | +0.87 |
| strobe_lost_pulses from the idle state | 0 | 0 | 0 | W2 | W2 |
| largest and smallest step (ps) | 1.70, 0.70 | 2.34, 0.91 | 1.31, 0.53 | W2 | W2 |
| range (ps) | 199.4 | 264.1 | 162.1 | W2 | W2 |
| strobe_rx, clock_select and delay_line power (mW) | 1.55 | 1.34 | 1.87 | W2 | W2 |
| CPU of the bench (s) | 876 | 893 | 905 | W2 | W2 |

The strobe path's delay grows by 10.8 ps at tt, 14.9 ps at ss and 8.4 ps at ff, of which the select's own hop is 9.1, 12.8 and 6.8 ps and the rest the heavier load on ck and ckb. The select's own duty error on lck leaves 0.21 ps to its row at ss, where the clock buffer's +0.89 ps comes through inverted. The delay line adds its own error to the local clock, so cko's duty error in calibration reaches 1.32 ps at ff. No row holds it.

The blocks bench's strobe run of the whole read slice (`signoff sim signoff/read_slice.toml blocks --corner tt --out build/sim_blocks_tt` at commit a9e64ef, model on schematic block runs) gave a fixed delay of 396.88 ps against 385.96 ps on commit 9fa4ad3 (the same command), and a code step of 0.7853 ps against 0.7855 ps. The centre code of the model's bathtub moved from 8 to 93, one UI less the 10.9 ps. The window width error of the same run rose from 0.43 to 0.92 ps, as ckob's duty error at tt rose from 0.45 ps (commit 9fa4ad3's delay bench, code 0) to 0.83 ps. The lane was not run with the select, and the committed lane parameters (model/lane_parameters) were not rebuilt.

The delay bench took 728.6 CPU seconds at tt before (commit 9fa4ad3) and 861.1, 875.5 and 725.2 s in three runs with the select (commits a9e64ef, bb05436 and ac39b65), on a machine whose load changed between runs. Measured back to back on one machine state, the three static runs took 78.3 s without the select and 89.8 s with it and the crossing lck, and the local run takes 17.5 s, so the select adds about 30 s of static and local runs a corner besides its 18 device lines in the sweep and the idle runs.
