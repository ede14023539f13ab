# Read lane bench

The lane bench (benches/lane.py) carries PRBS7 from the DRAM bench through the interposer into the whole read slice, every block as ASAP7 transistors, and compares the bits that leave the demux with those sent. It is the `lane` bench of the sign-off configuration and runs at every corner. The delay code and the rotation it uses come from the training logic, run on the model at the same corner.

## Set-up

The DRAM side is readslice/sources.py: 40 ohm drivers with 20 ps edges from 0 V to vddq, PRBS7 on the victim, PRBS9 and PRBS11 from fixed seeds on the first neighbours, and the second neighbours held low, all through the five coupled lines of channel/interposer.sp. The strobe pair comes from two more such drivers through two single lines. The slice (circuits/read_slice.sp) sees the pad with the disabled write driver on it, and the register outputs (delay code, half, enable, segment code) are static levels. rst comes from a kit inverter, and the controller's free-running 6.4 GHz clock reaches bias_gen through two kit inverters on the slice's supply, from a pulse with the data's 20 ps edges whose corners fall on the data's (Run time).

The bursts are the read bursts of a lane whose bias stays on through idle, as the architecture's run plan budgets them (design review W9). Before them, one settling run of the same deck at the same corner powers the lane up idle, from 0 V because the whole lane's operating point does not converge: the supplies ramp in 100 ps, en rises at 0.15 ns, rst stays high, the strobe is static (rdqs_t low, rdqs_c high), every data line is low and lck runs. vref starts at its final value there, as after a long time powered, because its decoupling would take 25 ns to charge. The run lasts 5 ns, 32 lck periods, the bias settling time of the architecture, and the bench stops unless pbias and nbias, each averaged over two lck periods (bias_gen divides lck by two), moved by under 0.1 mV over its last ns (settling_drift_mv, 0.06 mV at tt). Its last state of every node inside the slice becomes a file of .ic lines in the run folder, never committed. Each burst then holds those nodes while ngspice solves its operating point, so every charge in the slice starts where the settling run left it, and the channel, the sources and the bench's inverters take their idle operating point. The supplies and en stay at their levels, lck carries on in phase, rst falls at 50 ps while the strobe is static, and the strobe and the data start together at 0.2 ns at the DRAM, edge-aligned.

The first word after release holds path 0's first window and the three after it, which open up to 0.1 UI away from the settled windows while the divider and the strobe's first edges settle (burst 0 of the sign-off run of e5e24a2: path 0's first window 4.4, 9.0 and 3.4 ps later than the settled ones at tt, ss and ff, the second within 0.1 ps of them). So the received word before the data and that preamble word are dropped as lead-in, two words, and the next 16 words are compared. A burst sends as many bits as path 0's first bit at the trained rotation, the 18 words and two more bits need for the last compared word to leave the demux (its sample at ck_rd2 comes 0.3 UI after its last bit's start plus 8 UI at ss), 152 bits at tt.

The bursts and their settling run take a time step of at most 2 ps, and the short clock run and its settling run 1 ps. Burst 0 was run at both steps at each corner on the circuits of the sign-off run, with the codes trained there (schematic, the 1 ps runs are those of the sign-off run). The 2 ps runs took 361, 348 and 396 CPU seconds at tt, ss and ff, against 612 s for 1 ps at tt on the same machine load. The errors stayed at 0, no held value moved by more than 0.69, 0.38 and 0.59 mV at tt, ss and ff, the settled window phase moved 0.2 to 0.4 ps later, the window widths by under 0.02 ps, the pad eye width by 0.001 UI and the read energy by 0.1 %. A 1.5 ps step moved the held values by up to 0.30 mV and took 495 s at tt.

## Run time

ngspice spends about 85 % of a burst loading the matrix, and nearly all of that evaluating BSIM-CMG devices: every device line is evaluated at every Newton iteration whatever its fins. Under cachegrind a tt run took 30.2 million instructions a Newton iteration with the lane's 1,090 device lines and 28.7 million with 1,038, about 29,000 a device line. A burst's CPU is therefore its iterations times its device lines, and the rest (matrix factor and solve of the 3,894 equations, most of them the channel's) is under 10 %. The bench prints the bursts' Newton iterations and time points (newton_iterations, time_points), which other runs' load does not move, where the CPU time moved by up to 30 % from run to run beside other workers' runs.

A tt burst took 3.7 iterations a time point. With a 2 ps limit it would need 39 time points a UI, and took 51. Every corner of a PWL or pulse source is a breakpoint, after which ngspice restarts at a tenth of the step and doubles it (0.2, 0.4, 0.8, 1.6 ps), about three extra points a breakpoint. The data and strobe corners fall together, 10 ps either side of each bit boundary, but the 6.4 GHz pulse into bias_gen's clock inverters put two more corners in every UI, away from them. That pulse now has the data's 20 ps edges and starts so that its corners fall on the data's. The data and strobe corners of readslice/sources.py still cost about 6 of the 45 points a UI, until the sources became behavioural (Bursts from the settled idle lane, below).

The previous revision's changes, on bursts from power-up, were each run on burst 0 at tt (code 89, rotation 4, 164 simulated bits, schematic) with the bench's own analysis, on the same tree, against the run named in the last column. The CPU column is ngspice's own transient time, taken beside other workers' runs.

| burst 0 at tt | device lines | Newton iterations | time points | CPU (s) | largest held value move | window phase move | against |
|---|---|---|---|---|---|---|---|
| before: lck a pulse from 0 s with 10 ps edges, 146-line write driver, strobe from 1.5 ns, default tolerances | 1,090 | 34,129 | 9,323 | 458 | | | |
| lck a sine | 1,090 | 31,108 | 8,228 | 429 | 0.20 mV (3.0 mV at ss) | 0.01 ps | before |
| and the write driver of 94 device lines (doc/blocks.md) | 1,038 | 31,111 | 8,228 | 321 | 0.01 mV | 0.00 ps | the row above |
| and rst released at 0.45 ns, strobe and data from 0.7 ns | 1,038 | 29,789 | 7,828 | 311 | 0.57 mV | 0.00 ps | the row above |
| and a relative tolerance of 5e-3 | 1,038 | 27,979 | 7,760 | 289 | 0.26 mV (0.02 mV at ss) | 0.00 ps | the row above |
| lck a pulse with 20 ps edges on the data's corners, 94-line write driver, start at 0.7 ns, default tolerances | 1,038 | 31,375 | 8,451 | 399 | 1.04 mV, 0.62 mV after the first eight compared bits | 0.01 ps | before |
| the bench as committed: the row above with a relative tolerance of 5e-3 (burst 0 of the tt lane run below) | 1,038 | 29,373 | 8,395 | 465 | 1.05 mV, 0.64 mV after the first eight compared bits | 0.01 ps | before |

The sine was dropped: it squared into slower edges at bias_gen, and at ss the held values moved by 3.0 mV and the read energy by 0.3 %, where the pulse with the data's edges moved them by 0.59 mV and 0.01 % (0.92 mV at ff). Moving lck's phase against the data moves the held values by about 0.6 mV at every corner, on the later bits as on the first, because its ripple on pbias falls at another point of each window. The start at 0.7 ns moves that phase as well, and it moves the first eight compared bits further, by up to 0.57 mV of the tt figure above, while bias_gen settles. An asynchronous controller clock takes every phase, so no one phase is the reference. With the bench as committed the relative tolerance moved no held value by more than 0.02 mV against the same bench at the default, and against the bench before these changes the window phase moved by at most 0.06 ps at tt, ss and ff, the pad eye by at most 0.0002 UI and the read energy by at most 0.05 %.

Tried and not taken (doc/failures.md): a 3 ps step (24,610 iterations, but held values moved 2.0 mV and the phase 0.76 ps), the strobe from 0.5 ns (held values of the first compared bits moved 0.73 mV), a relative tolerance of 2e-3 (1.7 % fewer iterations) and of 1e-2 (8.4 % fewer, 0.30 mV). The lead-in of three words and the six windows before phases are read stayed as they were then. The demux and retimer keep their 188 device lines: their latches already are a transmission gate into an inverter with no keeper, and the keepers that remain hold the demux's dividers through idle.

One lane run at each corner with the bench as committed (`signoff sim signoff/read_slice.toml lane --corner C --out build/sim_lane_C`, schematic, one corner after another on this machine beside other workers' runs), against the sign-off run of the README on the circuits before these changes:

| lane run | tt | ss | ff | sign-off run before, tt, ss, ff |
|---|---|---|---|---|
| errors, bits | 0 of 512 | 0 of 512 | 0 of 512 | 0 of 512 at each |
| held eye, worst path | 125.95 mV | 118.94 mV | 102.12 mV | 124.96, 119.58, 101.13 mV |
| win_b's low time at vdd/2, paths 0 to 3 (the bench's window then) | 78.71, 78.53, 78.73, 78.55 ps | 78.47, 78.19, 78.49, 78.21 ps | 78.96, 78.85, 78.97, 78.86 ps | |
| worst settled win_b less one UI | 0.70 ps | 0.46 ps | 0.94 ps | 0.70, 0.46, 0.94 ps |
| window phase | -0.009 UI | 0.002 UI | -0.007 UI | -0.009, 0.002, -0.007 UI |
| pad eye width | 0.9406 UI | 0.9393 UI | 0.9410 UI | 0.941, 0.939, 0.941 UI |
| read energy | 0.1615 pJ/bit | 0.1317 pJ/bit | 0.1807 pJ/bit | 0.162, 0.132, 0.181 pJ/bit |
| model error | 5.96 % | 12.38 % | 5.89 % | 5.2, 12.8, 6.9 % |
| Newton iterations of the four bursts | 117,527 | 109,535 | 124,611 | about 136,500, 132,600 and 140,100 (burst 0 times four) |
| time points of the four bursts | 33,580 | 33,580 | 33,580 | about 37,300 (burst 0 times four) |
| CPU seconds of the bursts, a simulated bit | 1,702, 2.60 | 1,344, 2.05 | 1,917, 2.92 | 1,884, 1,803, 1,901; 2.87, 2.75, 2.90 |

Burst 0 of each run, against burst 0 of the bench before these changes at the same corner and code, moved held values by up to 1.05, 0.61 and 0.91 mV at tt, ss and ff on the first eight compared bits and by up to 0.64, 0.53 and 0.69 mV after them, the window phase by 0.01, 0.06 and 0.02 ps, the pad eye by at most 0.0002 UI and the read energy by at most 0.02 %. The bursts' iterations fell by 14, 17 and 11 % at tt, ss and ff, and with 4.9 % fewer instructions an iteration their CPU falls by 15 to 21 % on the same machine load, to about 2.2 to 2.5 CPU seconds a simulated bit at the load of the sign-off run (2.35, 2.16 and 2.45 at tt, ss and ff from its 2.87, 2.75 and 2.90), still over the architecture's 1.5. The CPU seconds above follow the machine's load: the same tt bench printed 2.60 s a bit in this run where an earlier run with 5 % fewer iterations printed 1.69 (doc/failures.md).

The lane_parameters_current row missed at ff in this run: the blocks bench's model held eye at ff came out 107.3 mV where model/lane_parameters/ff.toml holds 107.4, with the same code, rotation and every other parameter. The blocks bench at ff with the previous write driver (`SIGNOFF_CORNER=ff python3 benches/blocks.py` with that driver in the cell netlist) built the committed file exactly, so the new driver moves the pad's load by a hair: its disabled output gates are held through 2-fin clamps and transmission gates where 4-fin inverters held them. `make parameters` regenerates the three files, and the tt and ss files came out unchanged.

### Bursts from the settled idle lane

The bursts now start from the settled idle lane (Set-up) with two lead-in words where they had three and a stop that follows the trained rotation, their data, strobe and lck sources are behavioural, and Newton stops at looser absolute tolerances (vntol 1e-4 V and abstol 1e-9 A, against 1e-6 V and 1e-12 A by default, with reltol 5e-3 as before). The device lines did not change: 1,008, of which the slice holds 1,000 (delay line 272, demux 144, write driver 94, bias_gen 75, four slicers 100, four integrators 96, four window generators 80, divider 54, retimer 44, strobe receiver 41) and the bench 8.

A behavioural source (readslice.sources.pwl_source with breakpoints false) is a pwl() of time with the same corners, which ngspice evaluates exactly at every time point. Unlike a PWL or pulse source it sets no breakpoint at its corners, so the step no longer falls to a tenth after each of them: the bursts take 39.1 time points a UI, what the 2 ps limit gives, against 47.8 before. lck keeps the data's 20 ps edges and its corners on theirs, so its phase against the data is the one the figures were taken at.

Each setting was first run as a short burst at tt (code 105, 32 bits from one settling run's state, 2 ps, schematic), against the same burst with PWL sources, lck's pulse and reltol 5e-3 alone. The moves leave out the lead-in word and each path's last decision, which falls at the run's end.

| short tt burst, 32 bits | Newton iterations | time points | largest held value move | largest win_b edge move |
|---|---|---|---|---|
| PWL sources, lck a pulse, reltol 5e-3 | 5,545 | 1,569 | | |
| and vntol 1e-5 | 5,446 | 1,569 | 0.03 mV | 0.004 ps |
| and vntol 1e-4 | 5,375 | 1,569 | 0.04 mV | 0.01 ps |
| and abstol 1e-9 | 5,357 | 1,569 | 0.06 mV | 0.02 ps |
| and vntol 1e-4 with abstol 1e-9 | 5,059 | 1,569 | 0.12 mV | 0.04 ps |
| behavioural sources | 4,909 | 1,364 | 0.60 mV | 0.14 ps |
| behavioural sources, vntol 1e-4 and abstol 1e-9, as the bench now runs | 4,467 | 1,364 | 0.51 mV | 0.13 ps |
| and reltol 1e-2, not taken | 4,348 | 1,364 | 0.50 mV | 0.13 ps |
| Gear integration, not taken | 5,567 | 1,569 | 2.88 mV | 2.08 ps |

On 48-bit bursts from one settling state the bench's settings against the PWL sources with reltol 5e-3 alone moved held values by up to 0.64 mV at tt and 0.66 mV at ff, the window phase by 0.01 and 0.05 ps and win_b's widths by under 0.08 ps. They moved the integrating windows by +0.27 to +0.44 ps at tt and by −0.72 to −0.84 ps at ff, with the switches' levels on win at 0.327 and 0.413 vdd at tt (0.319 and 0.480 before) and 0.295 and 0.295 at ff (0.232 and 0.206). Those levels are read where the steering currents, sampled on the 2 ps grid, cross half their share, so they follow the grid. A third run at 1 ps with PWL sources and the default tolerances, from the same 2 ps settling state, read integrating windows 1.07 to 1.14 ps shorter than the old settings at ff and 0.29 to 0.35 ps shorter than the new, at levels of 0.306 and 0.307 vdd. At tt the old settings lay within 0.09 ps of it and the new 0.34 ps long. Both 2 ps runs lay 2.0 to 2.8 mV from its held values and 0.96 to 1.23 ps from its window phase, the old settings as far as the new, which is more than the 0.69 mV and 0.4 ps of the full 1 ps runs from power-up above. A 1 ps run at tt from a settling run of its own at 1 ps gave the same held values within 0.01 mV, so the difference is the step's and not a bias settling again. The bursts keep 2 ps, and that difference stands for the step, not for these settings.

Whole lane runs with the bench as committed (`SIGNOFF_CORNER=C python3 benches/lane.py --jobs 2`, schematic, two bursts at a time beside other workers' runs, branch lane), against the clean-clone sign-off run of e5e24a2 of the last section on the same circuits, codes and rotations:

| lane run | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| errors, bits | 0 of 512 | 0 of 512 | 0 of 512 | 0 of 512 | 0 of 512 | 0 of 512 |
| held eye, worst path (mV) | 115.16 | 114.59 | 130.55 | 129.98 | 85.94 | 85.32 |
| held eye, paths 0 to 3 (mV) | 120.21, 122.24, 115.16, 117.39 | 122.84, 122.92, 114.59, 116.83 | 136.49, 130.55, 142.12, 140.78 | 136.52, 129.98, 141.95, 141.45 | 93.63, 92.87, 90.54, 85.94 | 93.84, 95.06, 91.39, 85.32 |
| model held eye (mV), model error | 113.15, 1.74 % | 113.16, 1.25 % | 127.35, 2.44 % | 127.40, 1.98 % | 94.56, 10.03 % | 94.54, 10.81 % |
| window phase (UI), first bit | −0.016, 6 | −0.016, 6 | −0.021, 8 | −0.020, 8 | −0.015, 5 | −0.016, 5 |
| integrating windows, paths 0 to 3 (ps) | 79.12, 79.71, 79.14, 79.72 | 79.32, 79.78, 79.33, 79.78 | 77.76, 78.60, 77.77, 78.60 | 77.90, 78.64, 77.94, 78.67 | 80.77, 81.21, 80.79, 81.22 | 80.61, 80.96, 80.63, 80.98 |
| window_width_error_ps | 1.84 | 1.88 | 0.60 | 0.66 | 3.28 | 3.06 |
| switches' levels on win (vdd) | 0.330, 0.428 | 0.318, 0.428 | 0.392, 0.559 | 0.383, 0.556 | 0.239, 0.226 | 0.245, 0.260 |
| win_b_width_error_ps | 0.47 | 0.49 | 0.77 | 0.74 | 0.54 | 0.53 |
| pad eye width (UI) | 0.9405 | 0.9401 | 0.9395 | 0.9393 | 0.9406 | 0.9401 |
| read energy (pJ/bit) | 0.1526 | 0.1527 | 0.1357 | 0.1357 | 0.1851 | 0.1852 |
| simulated bits | 672 | 608 | 672 | 616 | 672 | 604 |
| Newton iterations, settling run's share | 121,976 | 88,211, 7,175 | 110,101 | 83,101, 7,285 | 127,527 | 94,190, 7,317 |
| time points, settling run's share | 34,508 | 26,725, 2,521 | 34,508 | 27,041, 2,521 | 34,508 | 26,569, 2,521 |
| Newton iterations a simulated bit | 181.5 | 145.1 | 163.8 | 134.9 | 189.8 | 155.9 |
| CPU seconds, a simulated bit | 1,755, 2.61 | 1,284, 2.11 | 1,603, 2.39 | 1,243, 2.02 | 1,813, 2.70 | 1,308, 2.17 |

The iterations of a corner fell by 27.7, 24.5 and 26.1 % at tt, ss and ff, and by 20.0, 17.6 and 17.9 % a simulated bit, since a burst now simulates 152 bits at tt where it simulated 168. A burst took 20,262 iterations at tt against 30,489, and the settling run, shared by the four bursts, 7,175. The CPU seconds follow the machine's load, which was about the same in both (14.4 ms an iteration in the sign-off run, 14.6 ms in these runs): the settling run and the bursts took 20.7 to 21.8 CPU minutes a corner against 26.7 to 30.2, still over the run plan's 13 with the block runs and training. With 120 more device lines, 1,128 against 1,008, and the same iterations, the lane would take about 2.3 to 2.4 CPU seconds a simulated bit at that load.

Every path's held eye moved by at most 0.85 mV but two, which moved because the compared bits moved. The bursts now compare bits r + 8 to r + 135 of each burst at rotation r, where they compared r + 16 to r + 143, so bit 142 of the fourth burst is no longer compared at tt and ff. That bit held the lowest 1 of path 0 at tt (50.45 mV) and of path 1 at ff (31.67 mV). The lowest 1s are now bit 66 of the first burst at tt (52.78 mV, 52.52 mV before) and bit 130 of the fourth burst at ff (33.83 mV, 33.87 mV before). On the 120 bits of each burst compared by both benches, the largest held value move was 1.52, 1.18 and 1.41 mV at tt, ss and ff on the first eight bits that the power-up bench compared, where its bias was still settling, and 0.91, 0.77 and 0.99 mV after them. Of that, up to 0.64 to 0.66 mV is the settings' (short runs above). The rest is the bias: after the same power-up as the old bursts', pbias and nbias at tt still moved by 0.4 and 1.2 mV from 2.5 ns to 5 ns, over the old bursts' first compared bits, and by 0.2 and 0.4 mV from 3.1 ns (the settling run's trajectory). vref follows the traffic and moved by under 0.1 mV. The held eyes of the worst paths moved by 0.57, 0.57 and 0.62 mV, the window phase by at most 0.07 ps, the pad eye by at most 0.0005 UI and the read energy by 0.1 %. The integrating windows moved by −0.25 to +0.20 ps, the most at ff, where window_width_error fell from 3.28 to 3.06 ps, still over the 3 ps of window_width. That move comes from the bench, not the circuits.

The short clock run (clock_delay, which benches/strobe_phase.py uses) now starts from a settling run of its own at 1 ps and the default tolerances. `SIGNOFF_CORNER=tt python3 benches/strobe_phase.py 105` on branch lane gave a delay of 466.56 ps and a phase of −0.028 UI, where the tt lane's 2 ps bursts read −0.016 UI at that code.

Also tried and not taken: reltol 1e-2 on top of these settings took another 2.7 % of the iterations, and ngspice's bypass option changed nothing. A settling run shorter than 5 ns would not pass its own 0.1 mV check at tt: pbias and nbias still moved 0.2 and 0.4 mV between 3 and 4 ns.

### With the calibration blocks

The sign-off run of e1d1691 (`signoff run` in `.ci/run` on a clean clone, schematic) ran the lane with the trim DACs at code 0 on each path's outputs, cal_switch off on the pad, vref_gen with its 3 pF and switched pair, and clock_select passing the strobe. The logic trained codes 90, 68 and 129 with rotations 6, 8 and 5 at tt, ss and ff, one UI less the clock select's 9.6 to 13.6 ps earlier than 105, 84 and 143. The lane read 0 errors in 512 bits at each corner, with held eyes of 115.52, 128.41 and 88.30 mV, model errors of 3.74, 2.70 and 6.04 %, read energies of 0.1630, 0.1482 and 0.1943 pJ/bit (the four DACs draw their current at every code) and integrating windows 1.77, 0.53 and 3.32 ps from one UI. The settling run and bursts took 147, 136 and 160 Newton iterations a simulated bit and 2.59, 2.43 and 2.90 CPU seconds a simulated bit, 17.7 to 18.1 ms of CPU an iteration, with about 1,150 device lines and a load of 16 to 19 processes on the 8 cores. The held eye at ss is 2.1 mV lower than in the run of e5e24a2 and at ff 2.4 mV higher, on other codes, so the change is not the settled start's alone. It was not broken down further.

## How the codes are found

No code is chosen by hand. Before its transistor runs, the bench runs at its own corner:

1. benches/blocks.py, which simulates the pad's pulse responses, the integrator's transfer with the slicer as load and its phases through a copy of the divider's output buffer, the strobe path's delay against the code and the bias settling, runs the model and writes that corner's lane parameters (doc/model.md);
2. benches/logic.py --train CORNER --parameters FILE, the training case of the logic bench on those parameters: the RTL in Icarus sweeps the delay code around the lane stand-in, takes the centre of the widest passing run and searches the 16 rotations against the fixed-seed PRBS7 (doc/logic.md).

The block runs and the lane take lck through the same copy of the divider's output buffer, so the bias of both sees the same clock edges (through two kit inverters of 2 and 3 fins the transfer gain at ss was 0.999 against 1.086, doc/failures.md). The lane then runs at the delay code that the RTL found, and compares the received words at the RTL's rotation with no alignment search, so a wrong rotation shows as errors.

## Bursts

The lane runs as four read bursts side by side, four ngspice processes (`--jobs` sets how many at a time), each from the settled idle lane through its own preamble. Burst b sends every line's sequence from bit 128·b on. In each burst the first two words after release are dropped as lead-in, and the next 16 words (128 bits) are compared, 512 bits together. Over the four bursts every bit of PRBS7 meets each of the four paths, which the bench checks (uncovered_bit_paths), and it checks that each path decided each of its compared bits exactly once.

## Window timing

The window phase, the bit that path 0 takes first and each path's window width come from settled windows, from the seventh window of path 0 after release on. Path 0's window i covers bit n0 + 4i, and its phase is the time from the strobe's crossing at the start of that bit at the pad to the window's start, in UI. The bench fails if the first window after release gives another n0 than the settled windows, or if the four bursts disagree on n0 or on the phase by more than 0.05 UI.

Each path's held value at a rising edge of its sclk belongs to the bit whose window ended just before it. A decision k UI after the start of path 0's seventh settled window, which covers bit n0 + 24, holds bit n0 + 23 + k, rounded to the nearest UI. tests/test_lane_timing.py checks window_timing and this mapping on a synthetic strobe with windows, slicer clocks and held outputs at a known phase (+0.23 and −0.18 UI), with the four window widths unequal and path 1 longer than path 2 in one case and shorter in the other, and held values that name their bit. The tests also show that exchanged outp and outn, inverted windows, two paths swapped, a UI scaled by 2 in a copy of the bench, a phase off by a factor of 2 and a first window on another bit are caught.

### Integrating window

The integrator integrates while its steering switches (nsteerdq and nsteerref, 12-fin lvt NMOS) pass the input pair's drain currents to its outputs. Their gate is the integrator's win node, which its own inverter makes from win_b, and their source is the output they feed. They start to conduct when win rises a threshold above the dumped outputs and stop when it falls to a threshold above the held outputs, so the interval they integrate over is set by win at those two levels, and neither is vdd/2. The bench therefore measures each window on win (xslice.xintegratorK.win), from its rise through the opening level to its fall through the closing level. The opening level is win where the steering switches carry half of their share of the pair's current (steering current over pair current, relative to its median over the window's middle half) on the way up, and the closing level the same on the way down. Each level is the median over the settled windows of the four paths of a burst, and a window edge within a quarter UI of a crossing of dq and vref is left out of the medians, because there the pair's current swings through the tail's feed capacitor and the median half-share point moved by up to 0.08 vdd in the short runs below when those edges were kept. window_width_pathK_ps and window_width_error_ps (the row window_width) are these windows. win_b's low time at vdd/2, which the bench measured before, is printed beside them as win_b_width_pathK_ps and win_b_width_error_ps, with window_open_level_vdd, window_close_level_vdd, window_common_error_ps (the four paths' mean less one UI) and window_alternate_ps (half the excess of paths 0 and 2 over paths 1 and 3, which a duty error at the divider input makes). tests/test_integrating_window.py checks the levels and widths on synthetic windows and currents with known half-share points below and above vdd/2, unequal widths in both orders, a share scaled by 2, an edge next to a data crossing, and garbled or missing waves.

The table holds short runs of the lane's own deck with these probes (one burst from bit 0, 72 bits, 2 ps step, relative tolerance 5e-3), on the window_gen of the sign-off run (schematic). They take codes 46, 88 and 63 as trained at wire = 1, and at wire = 2 codes 56 and 42 at tt and ff, picked to put the windows on the bits, and 46 at ss, where the windows sit off the bits. Their win_b figures agree with the sign-off run and `make wire2` within 0.05 ps except ff with wire = 2 (0.98 against 1.08 ps, another code).

| short lane run | ss, wire 1 | tt, wire 1 | ff, wire 1 | ss, wire 2 | tt, wire 2 | ff, wire 2 |
|---|---|---|---|---|---|---|
| opening and closing levels (vdd) | 0.400, 0.559 | 0.357, 0.391 | 0.240, 0.211 | 0.407, 0.567 | 0.382, 0.415 | 0.262, 0.266 |
| integrating window less one UI, worst (ps) | 0.66 | 1.95 | 3.37 | 1.45 | 2.02 | 3.31 |
| of which the four paths share (ps) | +0.44 | +1.77 | +3.27 | +1.25 | +1.86 | +3.21 |
| of which alternate paths, duty error at the divider input (ps) | ±0.17 | ±0.09 | ±0.05 | ±0.10 | ±0.08 | ±0.04 |
| win_b at vdd/2 less one UI, worst (ps) | 0.44 | 0.64 | 0.69 | 1.39 | 0.99 | 0.98 |
| divider's complement skew, p(k-1) falling less p(k+1) rising (ps) | +0.18 | +0.46 | +0.55 | +1.32 | +0.85 | +0.90 |
| window phase (UI) | -0.014 | -0.019 | -0.027 | first window on another bit | -0.003 | -0.006 |

One whole lane run at ss with wire = 2 on the same circuits (`SIGNOFF_CORNER=ss SIGNOFF_WIRE=2 python3 benches/lane.py`, run with two bursts at a time, schematic) trained code 89 and rotation 6 and gave 0 errors in 512 bits, a held eye of 126.72 mV and win_b_width_error_ps = 1.35, as `make wire2` did. Its integrating windows were 79.50, 79.27, 79.50 and 79.29 ps long on paths 0 to 3, window_width_error_ps = 1.50 (common +1.27 ps, alternate ±0.11 ps), on levels of 0.396 and 0.569 vdd, and its bursts took 1,313 CPU seconds. So win_b understated the window at tt and ff, where the lvt switches conduct from win levels well under vdd/2, and the row window_width misses at ff (3.37 and 3.31 ps against 3 ps) once the window is the integrating one. At ss the switches' levels straddle vdd/2 and win_b's figure lies within 0.1 ps of the integrating one.

The window bench (benches/window_mismatch.py) runs the same window_gen, integrators and slicers from a divider whose clock has ideal duty and 14 ps edges, with dq held 100 mV above vref, and measures its windows the same way. At ss with wire = 2 its integrating window is 0.10 ps short and the lane's 1.25 ps long. The 1.35 ps between them are the divider's complement skew, +1.32 ps in the lane against +0.04 ps on the bench: the delay line's ckd and ckdb rise in 20.8 ps and fall in 17.6 ps there (20 to 80 %), against 13.7 ps both ways on the bench, and the phases stay high 1.3 ps longer than low. The divider's master node rises through its ckb-clocked PMOS head and falls through its ck-clocked NMOS tail, so the clocks' edges set the skew between complementary phases. A trial of the window bench whose ck and ckb rose in 20.1 ps and fell in 16.7 ps (their crossings 3 ps apart as well) raised the complement skew from +0.04 to +0.93 ps. The duty error at the divider input, 0.045 ps between the crossings of ckd and ckdb, leaves ±0.10 ps between alternate windows. The phases rise in 15.2 ps in the lane against 17.1 ps on the bench, whose 2.5 fF for the retimer and demux gates is heavier than theirs, and that and the loads of win_b move the window by under 0.1 ps. The clocking bench's win_b (+0.56 ps there) carries 2 fF of load and no integrator inverter, so it is neither window.

Over the six corners and wire loads the parts are these. window_gen with the integrator's inverter, measured on win at vdd/2 less the divider's complement skew on the window bench, leaves the window 0.03 to 0.40 ps short. The steering switches' levels add +0.26 to +0.37 ps at ss, +1.30 to +1.58 ps at tt and +2.03 to +2.08 ps at ff (the window bench's integrating window less its win at vdd/2). The divider's complement skew is -0.28 to +0.73 ps under the window bench's clean clocks, and the delay line's clock edges add +0.09 to +0.46 ps to it in the lane at wire = 1 and +0.17 to +1.28 ps at wire = 2, the most at ss. The duty error at the divider input alone makes alternate windows ±0.04 to ±0.17 ps long and short. Only the first part is window_gen's, and the delay line now being redesigned will move the last two.

## Figures

| figure | how it is measured |
|---|---|
| errors, bits | received bits against the sent PRBS7 at the trained rotation; bits counts the received bits that were compared with sent bits, summed over the four bursts, and a burst that gives fewer than 128 stops the bench |
| simulated_bits | sent bits whose whole UI at the DRAM lies inside each burst's transient, summed over the bursts (the trained rotation plus 146 a burst, 152 at tt. Path 0's first window must fall before bit 12, the allowance for the strobe path's fixed delay, which puts it on bit 8 at ss at the trained code) |
| uncovered_bit_paths | pairs of PRBS7 bit and path never compared over the bursts, from the bits that each burst compared and the path that decided them; the bench stops unless it is 0 |
| held_eye_mv | at each rising edge of a path's sclk, outp less outn, the lowest value of the 1 bits less the highest of the 0 bits over the compared bits, worst of the four paths (each path is also printed); each path must decide each of its compared bits exactly once (measure.path_decisions) |
| model_held_eye_mv, model_error_pct | the model's held eye on the same sent bits of the four bursts at the lane's window phase, from the pulse files and transfer of the block runs at this corner, and its error against held_eye_mv |
| pad_eye_width_ui | the longest span of sampling phases, after each compared bit's start at the pad, where every 1 has v(dq) above the probed v(xslice.vref) and every 0 below (readslice.measure.pad_eye_span), worst burst; the starts at the pad are the DRAM's plus the delay of the data's first crossing |
| window_phase_ui | settled windows of win_b0, as above |
| window_width_pathK_ps, window_width_error_ps | settled integrating windows on the integrator's win at the steering switches' levels (Integrating window), mean of each path and the largest magnitude of a settled window less one UI |
| win_b_width_pathK_ps, win_b_width_error_ps | the same for win_b's low time at vdd/2, the figure the bench printed before |
| window_common_error_ps, window_alternate_ps, window_open_level_vdd, window_close_level_vdd | the four paths' mean integrating window less one UI, half the excess of paths 0 and 2 over paths 1 and 3, and the two levels on win as fractions of vdd, mean of the bursts |
| read_energy_pj | energy from the slice's vdd and vddq over the compared bits, divided by the bits, mean of the bursts: strobe receiver, delay line, divider, window generators, integrators, slicers, retimer, demux, bias, vref, the write driver's leakage and the last buffers of the 6.4 GHz clock into bias_gen |
| cpu_seconds_per_bit | CPU time of the settling run's and the four bursts' ngspice runs over simulated_bits |
| newton_iterations, time_points | Newton iterations and time points of the settling run's and the four bursts' transients, summed, from ngspice's rusage in each run's log. The bench stops if a log lacks them. settling_newton_iterations and settling_time_points are the settling run's share |
| settling_drift_mv | largest move of pbias or nbias, each averaged over two lck periods, from the start of the settling run's last ns to its end. The bench stops above 0.1 mV |
| parameters_current | 1 when model/lane_parameters/CORNER.toml, which the logic bench trains on, equals the file that this corner's block runs just built, 0 when it differs. Printed at tt, ss and ff with no corner parameter moved, and held by the own row lane_parameters_current |

The sign-off run on a clean clone of commit 1374290 (`signoff run signoff/read_slice.toml` in `.ci/run`, schematic), with the single-chain delay line, printed bits = 512, simulated_bits = 672 and 0 errors at each corner, with held eyes of 116.08, 129.47 and 85.94 mV on codes 205, 159 and 143 and rotations 7, 9 and 5 at tt, ss and ff, and parameters_current = 1 at each. Path 0's first window fell on bits 7, 9 and 5. Its bursts took 1,422, 1,273 and 1,504 CPU seconds, 2.12, 1.89 and 2.24 s a simulated bit, with every other bench of the run beside them. The integrating windows were 1.39, 0.74 and 3.28 ps from one UI at their worst (win_b 0.40, 0.67 and 0.54 ps), with the switches' levels at 0.34 and 0.46 vdd at tt, 0.38 and 0.55 at ss and 0.24 and 0.23 at ff.

Delay centring now takes the lowest passing run within 4 codes of the widest (doc/logic.md, Training sequence). The sign-off run on a clean clone of commit e5e24a2, with the same circuits, trained codes 105, 84 and 143 and rotations 6, 8 and 5 at tt, ss and ff, and printed bits = 512 and 0 errors at each corner, with held eyes of 115.16, 130.55 and 85.94 mV, read energies of 0.1526, 0.1357 and 0.1851 pJ/bit and parameters_current = 1 at each. Path 0's first window fell on bits 6, 8 and 5. The integrating windows were 1.84, 0.60 and 3.28 ps from one UI at their worst (win_b 0.47, 0.77 and 0.54 ps). The bursts took 1,755, 1,603 and 1,813 CPU seconds, 2.61, 2.39 and 2.70 s a simulated bit, on a machine more loaded than in the run above, since the flow bench's router ran four threads beside them. ff trained to the same code as before and gave the same figures.
