# tavintegrating_read_slice

tavintegrating_read_slice is the controller end of one DQ bit of an HBM-style DRAM interface. It receives 12.8 Gb/s read data (UI 78.1 ps) and the forwarded 6.4 GHz read strobe over a 4 mm silicon-interposer line, on ASAP7 at 0.7 V. It is a pre-layout design: every block is a hand-written SPICE subcircuit of ASAP7 transistors with ideal resistors and capacitors scaled over the corners.

The receiver is four interleaved integrate-and-dump matched filters, after "A CMOS Interface Circuit for Detection of 1.2Gb/s RZ Data" (the matched filter and its integrate, hold and dump phases). Each path integrates the pad voltage against VREF for exactly one UI, over a window formed by two overlapping quadrature phases. It then holds for one UI while its StrongARM slicer decides, and dumps. Quarter-rate clocking gives each path that hold time without return-to-zero data. The quadrature 3.2 GHz phases come from the strobe through a strobe receiver, a delay line with switched transmission-gate loads and a master-slave divider.

```
 DRAM bench (40 ohm, PRBS)             read slice
 aggressors ─┐
 dq driver ──┼═ 4 mm coupled RLGC ═► dq pad ─┬─► integrator x4 ─► slicer x4 ─► retimer ─► demux 1:2 ─► rx0..rx7 @ 1.6 GHz
 aggressors ─┘   (150 fF each end)          └─ tx_driver (high-Z on read), cal_switch  vref_gen, bias_gen
 rdqs_t/c ══ 4 mm lines ════════════════► strobe_rx ─► clock_select ─► delay_line ─► divider ─► window_gen x4 (p0..p3, 3.2 GHz)
```

## Results

The datasheet (doc/datasheet.md) gives the slice's ports, registers and modes as built, and every row of the specification with its margin at wire = 1 and with every wire load doubled, in a table that `make datasheet` writes from signoff's figures. The tables below give more of each bench's figures.

Every figure below comes from the schematic (no block is drawn yet) or from the model on schematic block runs, and names the bench that made it. The lane and block figures are those of the sign-off run (`signoff run signoff/read_slice.toml` in `.ci/run` on a clean clone, on 8 cores). The lane compares 512 bits of PRBS7 in four bursts of 128, so it shows that the lane works and proves no low error rate. The eye at 1e-12 is the model's estimate with 1 ps rms jitter and 1 mV rms noise.

| lane (benches/lane.py, schematic) | tt | ss | ff | limit of the specification |
|---|---|---|---|---|
| bit errors, PRBS7 with both aggressors switching | 0 | 0 | 0 | 0 |
| bits compared, four bursts of 128 | 512 | 512 | 512 | at least 508 |
| held integrator eye height, worst path | 115.2 mV | 130.6 mV | 85.9 mV | at least 60 mV at ss |
| the model's held eye on the same bits (model) | 113.2 mV | 127.4 mV | 94.6 mV |  |
| model error against the lane | 1.7 % | 2.4 % | 10.0 % | at most 20 % |
| eye width at the pad, dq less vref | 0.941 UI | 0.940 UI | 0.941 UI | at least 0.6 UI at ss |
| read energy, clock buffers included | 0.153 pJ/bit | 0.136 pJ/bit | 0.185 pJ/bit | read plus write at most 1.5 pJ/bit at tt |
| delay code and rotation, trained on the model (lowest run within 4 codes of the widest) | 105, 6 | 84, 8 | 143, 5 | 205, 7 and 159, 9 at tt and ss with the widest run before |
| window phase against the bits, settled | -0.016 UI | -0.021 UI | -0.015 UI |  |
| worst settled integrating window less one UI | 1.84 ps | 0.60 ps | 3.28 ps | at most 3 ps (architecture, open at ff in signoff/pending) |
| the same on win_b at vdd/2, the measure before | 0.47 ps | 0.77 ps | 0.54 ps |  |
| committed lane parameters equal to the ones just built | yes | yes | yes | yes (own row) |
| CPU time a simulated bit, 672 simulated bits | 2.61 s | 2.39 s | 2.70 s |  |

doc/held_eye_tt.png and doc/held_eye_ss.png show the held outputs of the four paths at their decisions in lane runs of the same circuits at the previous codes (205 at tt and 159 at ss), not redrawn at the present ones, drawn by `SIGNOFF_CORNER=C python3 benches/lane.py --plot doc/held_eye_C.png` on this machine (figures in doc/datasheet.md). The 0s sit further from zero than the 1s, as the integrator's transfer does for negative inputs (at ss the integrator bench holds +104.7 mV at +190 mV and -111.1 mV at -190 mV).

The delay code and rotation are found by the training logic on the model at each corner (doc/lane.md), and no code is picked by hand. doc/training_trace_tt.png and doc/training_trace_ss.png show the RTL's delay sweep around the lane stand-in (`python3 benches/logic.py --trace tt --plot doc/training_trace_tt.png`).

| model on the block runs of each corner (benches/blocks.py) | tt | ss | ff | limit |
|---|---|---|---|---|
| worst-case held eye at byte width | 102.6 mV | 112.0 mV | 86.7 mV | at least 60 mV (own row) |
| the same with DBI-AC | 105.9 mV | 116.8 mV | 88.9 mV |  |
| voltage budget's held eye after trimmed offset and noise, less 60 mV | 4.75 mV | 14.66 mV | -7.52 mV | at least 0 at ss (own row) |
| held eye at an estimated 1e-12, 1 ps and 1 mV rms | 113.3 mV | 114.8 mV | 98.9 mV | at least 40 mV (stretch) |
| word clocks from idle exit to the first error-free word, the DRAM's read latency not counted (the RTL's part from Icarus in the bench's own run, doc/logic.md) | 19 | 19 | 19 | at most 64 |
| timing bathtub at 60 mV | 0.467 UI | 0.504 UI | 0.379 UI |  |

| calibration (benches/calibration.py, schematic, `signoff sim` runs, doc/calibration.md) | tt | ss | ff | limit |
|---|---|---|---|---|
| vref less vddq/2 at the first vote, 64 word clocks after cal rises, line left at 0 V or vddq | 0.051 mV | 0.317 mV | 0.030 mV | at most 1 mV (own row, architecture) |
| cal_switch off, current at dq of 0 V or vddq | 0.0014 uA | 0.0150 uA | 0.0007 uA | at most 1 uA (own row, architecture) |

| delay line (benches/delay.py) | tt | ss | ff | limit |
|---|---|---|---|---|
| largest step | 1.70 ps | 2.34 ps | 1.30 ps | at most 2.5 ps |
| monotonic | yes | yes | yes | yes |
| range, code 255 less code 0 | 199.3 ps | 264.1 ps | 162.1 ps | at least 94 ps (140 ps at ff, architecture) |
| duty error of cko and ckob | 0.95 ps | 0.88 ps | 0.88 ps | within 1 ps (own row) |
| strobe pulses lost from the idle state, heaviest code of each unit count | 0 | 0 | 0 | 0 (own row) |
| narrowest first pulse at cko from the idle state | 79.0 ps | 77.6 ps | 79.0 ps |  |

| integrator (benches/integrator.py, slicer as load) | tt | ss | ff | target of the architecture |
|---|---|---|---|---|
| gain at the slicer's decision, windows from window_gen | 1.132 | 1.113 | 1.027 | at least 0.85, spread within 1.4 to 1 (1.10 over tt, ss and ff) |
| current source margin, dq at vref ± 190 mV | 125.1 mV | 82.8 mV | 166.9 mV | at least 50 mV at ss (64.1 mV at ss_high_vddq with the previous bias_gen) |
| on-side margin, dq at 0 V for a window | 148.2 mV | 39.4 mV | 189.8 mV | above 0 |
| held value change after the preceding bit flips | 6.1 mV | 4.0 mV | 9.9 mV | at most 10 mV (own row) |
| offset σ of integrator and slicer, 200 draws at tt with bias_gen drawn (`make integrator_mismatch`, previous bias_gen, not rerun) | 11.7 mV, 12.0 mV with the slicer's share over the lowest gain | | | at most 15 mV (architecture) |
| σ of the tails' current from bias_gen's mismatch (`make bias_sensitivity`) |  | 7.15 % |  | at most 8 % at ss (architecture) |

| logic (benches/logic.py, RTL in Icarus around the lane stand-in) | result |
|---|---|
| cases, reset test among them | 17, 0 failures |
| calibration: first vote after the rise of cal, offset draws of σ = 15 mV | 64 word clocks at CAL_WAIT 64, 192 paths within one trim step |
| codes found (tt, ss, ff), lowest run within 4 codes of the widest | 105 and 6, 84 and 8, 143 and 5 |
| word clocks from idle exit to the first error-free word | 14 at 12.8 Gb/s, 19 at 6.4 Gb/s, at tt, ss and ff in the blocks bench's own idle exit (doc/logic.md), the same in rate_change at tt |
| synthesis (`make synth`) | 3,454 generic cells, 631 flip-flops |
| routed layout through the stock OpenROAD flow (benches/flow.py, `signoff sim` on the RTL of 0f4da5f) | 0 violations, setup slack 57.18 ps at the slow corner and 265.36 ps at the fast, hold slack 42.14 and 22.40 ps, with a 5 % derate; 598 um² of cells at 54 % utilisation; 44.2 CPU minutes (doc/logic.md, Flow) |
| routed layout by `make flow` on the RTL of abf9d50 with the calibration pins, read with the flow bench's checks and timing (doc/logic.md, Flow) | 0 violations, setup slack 53.04 ps at the slow corner and 267.60 ps at the fast, hold slack 40.55 and 22.48 ps, 0 unconstrained endpoints |

The rows that are not met yet, and every block and fault of the specification that is not built yet, are listed in signoff/pending with their reasons, and `make test` prints that list. The largest open items are the trim DAC and the offset bench, the half-rate mode and the write path. The crossed corners (`make crossed`) are recorded in doc/integrator.md, doc/block_benches.md and doc/failures.md, and the design review's findings with the test or run that covers each in doc/design_review.rst.

Window edges are drawn at ss with every wire load doubled (`make window_mismatch`, 16 seeds of window_gen and the integrator's window and hold drivers): the window's σ is 0.63 ps over the 64 paths. The lane's worst settled windows of the sign-off run plus three σ come to 2.56, 2.38 and 2.62 ps at tt, ss and ff, within the architecture's 3 ps, and 3.01 ps at ff with the largest σ of one path (0.76 ps), just over it. With every wire load doubled (`make wire2`) the lane's settled windows are 0.99, 1.35 and 1.08 ps long at tt, ss and ff, every path alike, so the ss window plus three σ comes to 3.24 ps, over the 3 ps budget (signoff/pending, window_budget_wire2). The lane itself reads 0 errors at every corner with every wire load doubled, and 120.7 mV of held eye at ss (`make wire2` of d261470, doc/datasheet.md).

Four slips are planted as patches in tests/faults/, and the sign-off run applies each to a copy. Calibration votes taken after the barrel shift fail the logic bench. The word clock's period written in ns in the flow's SDC stops the flow bench at its synthesis gate with −995 ps of setup slack (row flow_setup_slow). The integrator's input pair written with 4 fins where 48 belong, and the integrating capacitors written as 22 fF where 8 fF belong, each take the model's voltage budget at ss below the held eye limit (row model_budget_margin: -24.8 and -11.7 mV in the sign-off run's fault phase, with transfer gains of 0.41 and 0.71).

The lane runs as four read bursts side by side at each corner, each from the last state of one settling run of the idle lane, the trained rotation plus 146 simulated bits a burst (152 at tt), with a time step of at most 2 ps, behavioural sources and Newton tolerances of reltol 5e-3, vntol 0.1 mV and abstol 1 nA (doc/lane.md). In lane runs of branch lane with two bursts at a time (`SIGNOFF_CORNER=C python3 benches/lane.py --jobs 2`) the settling run and bursts took 88,211, 83,101 and 94,190 Newton iterations at tt, ss and ff, 24.5 to 27.7 % fewer than in the sign-off run of e5e24a2, and 2.02 to 2.17 CPU seconds a simulated bit at about that run's CPU an iteration, against 2.39 to 2.70. The table below is from the run of 77b5815, before that change. signoff runs eight bench runs at a time in an order of its own. In `.ci/run` on a clean clone of commit 77b5815 (8 cores, empty HOME), whose circuits, logic and benches are those of this tree, the spec check took 2,141 s and the four faults 181 s, so the whole sign-off run took 38.7 minutes, 8.7 minutes over the 30 minutes that the plan aims at. The whole of `.ci/run`, with installation and pytest, took 39.5 minutes and 246 CPU minutes, and ended SIGNOFF OPEN with 710 tests passed, 32 of 37 spec items and 4 of 4 faults. An earlier clean-clone run of e5e24a2, the same tree but for this text, the pending list and the order of the configuration's benches, took 38.0 minutes with the same figures.

The flow bench sets the end of the sign-off run. signoff started it 12.3 minutes into the bench phase, once the delay, blocks, lane and logic runs had taken the first slots, and it ran for 23.3 minutes on 4 cores, ending 8.5 minutes after the last analog bench (27.2 minutes in). It printed 43.8 CPU minutes against the run plan's 10 (signoff/pending, flow_cpu_budget), of which the detailed router takes about two thirds. The benches printed 212 CPU minutes in all against the bench phase's 175. Every analog bench printed 20 to 25 % more CPU than in the sign-off run of 1374290 on the same circuits (the lane 2.48 to 2.81 CPU seconds a simulated bit against 1.89 to 2.24), while the flow's four router threads shared the same cores for their last 15 minutes. The cause of the rise was not isolated. The table below gives each bench's CPU minutes as the bench printed them in its command log, and each phase's wall time, from the run of 77b5815. `.ci/run` keeps its output in build/ci.log, and `python3 -m readslice.report runplan` rewrites the table from that log and build/signoff/read_slice.

<!-- run plan: written by python3 -m readslice.report runplan -->
| CPU minutes a run | tt | ss | ff |
|---|---|---|---|
| flow | 43.8, one run without corners | | |
| lane | 29.9 (2.67 s a simulated bit) | 27.8 (2.48 s a simulated bit) | 31.4 (2.81 s a simulated bit) |
| delay | 14.6 | 15.0 | 14.9 |
| blocks | 5.7 | 5.4 | 6.1 |
| logic | 3.3, one run without corners | | |
| integrator | 4.8 | 4.6 | 4.6 |
| fault logic_votes_after_rotation, logic | 2.9 |  |  |
| fault flow_word_clock_in_ns, flow | 0.7 |  |  |
| fault integrator_capacitor_typo, blocks |  | 5.2 |  |
| fault integrator_pair_fins, blocks |  | 5.2 |  |
| calibration | budget about 1, added after this run | budget about 1 | budget about 1 |

| phase of the sign-off run | wall time | CPU minutes that the benches printed |
|---|---|---|
| every bench of every corner | 2141 s (35.7 minutes) | 212.2 |
| planted faults | 181 s (3.0 minutes) | 14.0 |
<!-- end of the run plan -->

## Using it

The project needs these tools on the machine: ngspice 45 with the ASAP7 kit under $PDK_ROOT (BSIM-CMG through OSDI), Icarus Verilog 13, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts and their asap7 platform in $FLOW_HOME, KLayout's Python module in $PYTHON_EXE for the routed plot, Python 3.11 with the packages of requirements.txt (cocotb among them), GNU make, and `signoff`, the sign-off command of this workplace. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands do everything on a fresh machine:

| command | what it does |
|---|---|
| `make lane` | installs the Python packages, regenerates the channel netlist and runs the transistor lane at tt: the block runs, the model, the logic's training and four read bursts, printing the bits compared and the errors (`make lane CORNER=ss` for another corner) |
| `make test` | the same set-up, then pytest on the measurement code, model, channel, devices and sizing, then `signoff run signoff/read_slice.toml` |

Other targets:

| command | what it does |
|---|---|
| `make delay`, `make logic` | the delay line over every code at one corner, and the logic bench |
| `make blocks` | every block bench at one corner, outside the sign-off run |
| `make parameters` | the blocks bench and the model at tt, ss and ff, regenerating model/lane_parameters/CORNER.toml for the logic bench |
| `make crossed` | each block's shortest bench at the five crossed corners (slow and cold, fast and hot at 0.665 V, passives at the opposite extreme, and ss with vddq at 0.42 V) |
| `make integrator_mismatch` | 200 mismatch draws of integrator and slicer at tt with each group's bias_gen drawn, about 114 CPU minutes |
| `make bias_sensitivity` | the tails' current for one σ on each bias_gen device at ss, with the root sum of squares |
| `make window_mismatch` | 16 draws of window_gen and the integrator's window drivers at ss with every wire load doubled, printing the window's σ |
| `make slicer_offset` | the slicer's trip shift for one σ on each device at tt, with four whole draws as a check |
| `make bias_startup` | bias_gen started from supplies ramped in 100 ps, 1 ns and 10 ns, with en during or after the ramp, at every corner and crossed corner |
| `make wire2` | the lane, blocks, delay and integrator benches at tt, ss and ff with every wire load doubled, about 165 CPU minutes on 8 cores, keeping signoff's table as build/wire2/summary.md |
| `make datasheet` | the results table of doc/datasheet.md from the sign-off run's and `make wire2`'s values.csv |
| `make synth`, `make tables` | synthesis of the logic in Yosys, and the sizing tables |
| `make flow` | the logic through the stock OpenROAD flow on ASAP7 to a routed layout in build/flow (flow/, doc/logic.md), 15.4 minutes and 37.1 CPU minutes on 4 cores at b1f5e25 (the flow bench took 43.8 CPU minutes in the sign-off run of 77b5815); `make flow_plot` draws doc/logic_routed.png from its GDS |

Each block bench also runs alone, for example `SIGNOFF_CORNER=ss python3 benches/integrator.py`, and SIGNOFF_CORNER may name a crossed corner of readslice/spice.py.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one leaf block a file, and read_slice.sp, which wires them (doc/blocks.md gives the ports and the path timing) |
| channel/ | the interposer model and its generator (doc/channel.md) |
| benches/ | the lane bench and the block benches, each a Python script that writes and runs ngspice decks, and the logic bench |
| rtl/ | the training logic in SystemVerilog (doc/logic.md) |
| flow/ | the logic's configuration, constraints and scripts for the stock OpenROAD flow, and its timing and routing checks (doc/logic.md, Flow) |
| model/ | the peak-distortion model and the lane parameters it writes (doc/model.md) |
| readslice/ | the ngspice runner, PRBS generators, DRAM bench sources and measurement code |
| sizing/ | gm/ID and inverter delay tables of the kit, with their generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, block notes, the design review and the design failures |
| tests/ | pytest tests, with inputs written by the project in tests/cases/, the cocotb cases of the logic in tests/logic/ and the planted faults in tests/faults/ |
