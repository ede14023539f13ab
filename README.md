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

Every figure below comes from the schematic (no block is drawn yet) or from the model on schematic block runs, and names the bench that made it. The lane and block figures are those of the sign-off run of e1d1691 (`signoff run signoff/read_slice.toml` in `.ci/run` on a clean clone, on 8 cores). The lane compares 512 bits of PRBS7 in four bursts of 128, so it shows that the lane works and proves no low error rate. The eye at 1e-12 is the model's estimate with 1 ps rms jitter and 1 mV rms noise.

| lane (benches/lane.py, schematic) | tt | ss | ff | limit of the specification |
|---|---|---|---|---|
| bit errors, PRBS7 with both aggressors switching | 0 | 0 | 0 | 0 |
| bits compared, four bursts of 128 | 512 | 512 | 512 | at least 508 |
| held integrator eye height, worst path | 115.5 mV | 128.4 mV | 88.3 mV | at least 60 mV at ss |
| the model's held eye on the same bits (model) | 111.2 mV | 125.0 mV | 93.6 mV |  |
| model error against the lane | 3.7 % | 2.7 % | 6.0 % | at most 20 % |
| eye width at the pad, dq less vref | 0.940 UI | 0.939 UI | 0.941 UI | at least 0.6 UI at ss |
| read energy, clock buffers included | 0.163 pJ/bit | 0.148 pJ/bit | 0.194 pJ/bit | read plus write at most 1.5 pJ/bit at tt |
| delay code and rotation, trained on the model (lowest run within 4 codes of the widest) | 90, 6 | 68, 8 | 129, 5 | 105, 6, 84, 8 and 143, 5 before the clock select's 9.6 to 13.6 ps |
| window phase against the bits, settled | -0.009 UI | -0.021 UI | -0.003 UI |  |
| worst settled integrating window less one UI | 1.77 ps | 0.53 ps | 3.32 ps | at most 3 ps (architecture, open at ff in signoff/pending) |
| the same on win_b at vdd/2, the measure before | 0.56 ps | 0.93 ps | 0.46 ps |  |
| committed lane parameters equal to the ones just built | yes | yes | yes | yes (own row) |
| CPU time a simulated bit, 604 to 616 simulated bits and the settling run | 2.59 s | 2.43 s | 2.90 s |
| Newton iterations a simulated bit, settling run included | 147 | 136 | 160 |  |

doc/held_eye_tt.png and doc/held_eye_ss.png show the held outputs of the four paths at their decisions in lane runs of the same circuits at the previous codes (205 at tt and 159 at ss), not redrawn at the present ones, drawn by `SIGNOFF_CORNER=C python3 benches/lane.py --plot doc/held_eye_C.png` on this machine (figures in doc/datasheet.md). The 0s sit further from zero than the 1s, as the integrator's transfer does for negative inputs (at ss the integrator bench holds +104.7 mV at +190 mV and -111.1 mV at -190 mV).

The delay code and rotation are found by the training logic on the model at each corner (doc/lane.md), and no code is picked by hand. doc/training_trace_tt.png and doc/training_trace_ss.png show the RTL's delay sweep around the lane stand-in (`python3 benches/logic.py --trace tt --plot doc/training_trace_tt.png`).

| model on the block runs of each corner (benches/blocks.py) | tt | ss | ff | limit |
|---|---|---|---|---|
| worst-case held eye at byte width | 100.7 mV | 110.0 mV | 85.9 mV | at least 60 mV (own row) |
| the same with DBI-AC | 103.8 mV | 114.8 mV | 88.0 mV |  |
| voltage budget's held eye after trimmed offset and noise, less 60 mV | 3.53 mV | 13.42 mV | -7.96 mV | at least 0 at ss (own row) |
| held eye at an estimated 1e-12, 1 ps and 1 mV rms | 111.1 mV | 112.7 mV | 97.7 mV | at least 40 mV (stretch) |
| word clocks from idle exit to the first error-free word with codes trained at the same corner, the DRAM's read latency not counted (the RTL's part from Icarus in the bench's own run, doc/logic.md) | 19 | 19 | 19 | at most 64 |
| timing bathtub at 60 mV | 0.458 UI | 0.498 UI | 0.373 UI |  |
| trim DAC's largest and smallest step, input-referred, no mismatch | 3.22, 1.93 mV | 3.63, 2.59 mV | 3.14, 1.57 mV | at most 4 mV (own row, architecture) |
| trim DAC's range, smaller full-scale shift | 74.0 mV | 95.0 mV | 66.1 mV | at least 60 mV (own row, architecture) |
| trim DAC's smallest step over its mean step | 0.80 | 0.84 | 0.73 | above 0, monotonic (own row) |

| calibration (benches/calibration.py, schematic, doc/calibration.md) | tt | ss | ff | limit |
|---|---|---|---|---|
| vref less vddq/2 at the first vote, 64 word clocks after cal rises, line left at 0 V or vddq | 0.051 mV | 0.317 mV | 0.030 mV | at most 1 mV (own row, architecture) |
| cal_switch off, current at dq of 0 V or vddq | 0.0014 uA | 0.0150 uA | 0.0007 uA | at most 1 uA (own row, architecture) |

| offset (benches/offset.py, 16 seeds of four paths, every device drawn, schematic) | tt | ss | ff | limit |
|---|---|---|---|---|
| worst input-referred offset of integrator and slicer after trim, at the flip of its decision | 6.51 mV | 7.46 mV | 9.48 mV | at most 10 mV |
| paths | 64 | 64 | 64 | at least 64 |
| σ of the offsets before trim | 13.4 mV | 13.9 mV | 15.4 mV | at most 15 mV (architecture, open at ff in signoff/pending) |
| largest trim code found | 11 | 9 | 15 | 31 |

| delay line (benches/delay.py) | tt | ss | ff | limit |
|---|---|---|---|---|
| largest step | 1.69 ps | 2.34 ps | 1.30 ps | at most 2.5 ps |
| monotonic | yes | yes | yes | yes |
| range, code 255 less code 0 | 199.4 ps | 264.1 ps | 162.1 ps | at least 94 ps (140 ps at ff, architecture) |
| duty error of cko and ckob, clock_select passing the strobe | 0.88 ps | 0.94 ps | 0.94 ps | within 1 ps (own row) |
| duty error at cko with clock_select passing lck | -0.16 ps | -0.79 ps | 0.29 ps | within 1 ps (own row) |
| clock_select's added delay | 9.6 ps | 13.6 ps | 7.2 ps |  |
| strobe pulses lost from the idle state, heaviest code of each unit count | 0 | 0 | 0 | 0 (own row) |
| narrowest first pulse at cko from the idle state | 78.6 ps | 77.2 ps | 78.8 ps |  |

| integrator (benches/integrator.py, slicer as load) | tt | ss | ff | target of the architecture |
|---|---|---|---|---|
| gain at the slicer's decision, windows from window_gen, trim DAC at code 0 on the outputs | 1.116 | 1.091 | 1.013 | at least 0.85, spread within 1.4 to 1 (1.10 over tt, ss and ff) |
| current source margin, dq at vref ± 190 mV | 125.2 mV | 83.1 mV | 167.0 mV | at least 50 mV at ss (64.1 mV at ss_high_vddq with the previous bias_gen) |
| on-side margin, dq at 0 V for a window | 148.7 mV | 41.1 mV | 191.4 mV | above 0 |
| held value change after the preceding bit flips | 5.7 mV | 3.7 mV | 9.4 mV | at most 10 mV (own row) |
| offset σ of integrator and slicer, 200 draws at tt with bias_gen drawn (`make integrator_mismatch`, previous bias_gen, not rerun) | 11.7 mV, 12.0 mV with the slicer's share over the lowest gain | | | at most 15 mV (architecture) |
| σ of the tails' current from bias_gen's mismatch (`make bias_sensitivity`) |  | 7.15 % |  | at most 8 % at ss (architecture) |

| logic (benches/logic.py, RTL in Icarus around the lane stand-in) | result |
|---|---|
| cases, reset test among them | 17, 0 failures |
| calibration: first vote after the rise of cal, offset draws of σ = 15 mV | 64 word clocks at CAL_WAIT 64, 192 paths within one trim step and the noise's 3 mV, the worst 3.21 mV left |
| codes found (tt, ss, ff), lowest run within 4 codes of the widest | 90 and 6, 68 and 8, 129 and 5 |
| word clocks from idle exit to the first error-free word | 14 at 12.8 Gb/s, 19 at 6.4 Gb/s, at tt, ss and ff in the blocks bench's own idle exit (doc/logic.md), the same in rate_change at tt |
| synthesis (`make synth`) | 3,454 generic cells, 631 flip-flops |
| routed layout through the stock OpenROAD flow (benches/flow.py, sign-off run of e1d1691, RTL with the calibration pins) | 0 violations, setup slack 53.04 ps at the slow corner and 267.60 ps at the fast, hold slack 40.55 and 22.48 ps, 0 unconstrained endpoints, with a 5 % derate. 52.1 CPU minutes (doc/logic.md, Flow) |

The rows that are not met yet, and every block and fault of the specification that is not built yet, are listed in signoff/pending with their reasons, and `make test` prints that list. The largest open items are the half-rate mode, the write path, the window width at ff, the trim DAC's carries under mismatch and the run's time. The crossed corners (`make crossed`) are recorded in doc/integrator.md, doc/block_benches.md and doc/failures.md, and the design review's findings with the test or run that covers each in doc/design_review.rst.

Window edges are drawn at ss with every wire load doubled (`make window_mismatch`, 16 seeds of window_gen and the integrator's window and hold drivers): the window's σ is 0.63 ps over the 64 paths. The lane's worst settled windows of the sign-off run plus three σ come to 2.56, 2.38 and 2.62 ps at tt, ss and ff, within the architecture's 3 ps, and 3.01 ps at ff with the largest σ of one path (0.76 ps), just over it. With every wire load doubled (`make wire2`) the lane's settled windows are 0.99, 1.35 and 1.08 ps long at tt, ss and ff, every path alike, so the ss window plus three σ comes to 3.24 ps, over the 3 ps budget (signoff/pending, window_budget_wire2). The lane read 0 errors at every corner with every wire load doubled, and 120.7 mV of held eye at ss, before the calibration blocks (`make wire2` of d261470). On the circuits of e1d1691 `make wire2` read 0 errors at tt, and stopped on its own checks at ss (blocks bench) and ff (lane's settling run), both open in signoff/pending (doc/datasheet.md).

Four slips are planted as patches in tests/faults/, and the sign-off run applies each to a copy. Calibration votes taken after the barrel shift fail the logic bench. The word clock's period written in ns in the flow's SDC stops the flow bench at its synthesis gate with −995 ps of setup slack (row flow_setup_slow). The integrator's input pair written with 4 fins where 48 belong, and the integrating capacitors written as 22 fF where 8 fF belong, each take the model's voltage budget at ss below the held eye limit (row model_budget_margin: -24.8 and -11.7 mV in the sign-off run's fault phase, with transfer gains of 0.41 and 0.71).

The lane runs as four read bursts side by side at each corner, each from the last state of one settling run of the idle lane, the trained rotation plus 146 simulated bits a burst (152 at tt), with a time step of at most 2 ps, behavioural sources and Newton tolerances of reltol 5e-3, vntol 0.1 mV and abstol 1 nA (doc/lane.md). In the sign-off run of e1d1691 the settling run and bursts took 147, 136 and 160 Newton iterations a simulated bit at tt, ss and ff against 182, 164 and 190 in the run of e5e24a2, while the trim DACs, the calibration switch and the clock select added about 140 device lines to the 1,008 of the lane. Their CPU came to 2.59, 2.43 and 2.90 seconds a simulated bit, so at ff the lane did not cost less than the 2.70 s of the run of e5e24a2. Each iteration took 17.7 to 18.1 ms of CPU against 14.6 ms in lane runs with two bursts at a time on branch lane before the new blocks (2.02 to 2.17 s a simulated bit). The new blocks' device lines account for about 14 % of that, and the rest came with the load of 16 to 19 processes on the 8 cores while the offset and lane benches ran side by side. signoff runs eight bench runs at a time in an order of its own. In `.ci/run` on a clean clone of commit e1d1691 (8 cores, empty HOME), whose circuits, logic and benches are those of this tree, the spec check took 3,129 s and the four faults 283 s, so the whole sign-off run took 56.9 minutes, 26.9 minutes over the 30 minutes that the plan aims at. The whole of `.ci/run`, with installation and pytest, took 58.4 minutes on the clock and ended SIGNOFF OPEN with 813 tests passed, 41 of 44 spec items and 4 of 4 faults.

The flow bench sets the end of the sign-off run. signoff started it 31.5 minutes into the bench phase, once the three offset, three lane and two delay runs had taken the first slots, and it ran for 20.7 minutes on 4 cores, ending 8.2 minutes after the last analog bench (delay at ff, 44.0 minutes in). It printed 52.1 CPU minutes against the run plan's 10 (signoff/pending, flow_cpu_budget). The benches printed 320.5 CPU minutes in all against the bench phase's 175: the offset bench 30.5 to 31.7 CPU minutes a corner against its 12 (signoff/pending, offset_cpu_budget), the blocks bench 8.9 to 9.7 against 4 since it steps the trim DAC through every code, and the lane 24.9 to 29.2 against 13. The offset and lane benches each run four ngspice processes at a corner, so the machine carried 16 to 19 processes for the first 30 minutes, and the CPU figures of that part of the run are higher than on a machine with one process a core. The table below gives each bench's CPU minutes as the bench printed them in its command log, and each phase's wall time, from the run of e1d1691. `.ci/run` keeps its output in build/ci.log, and `python3 -m readslice.report runplan` rewrites the table from that log and build/signoff/read_slice.

<!-- run plan: written by python3 -m readslice.report runplan -->
| CPU minutes a run | tt | ss | ff |
|---|---|---|---|
| flow | 52.1, one run without corners | | |
| lane | 26.3 (2.59 s a simulated bit) | 24.9 (2.43 s a simulated bit) | 29.2 (2.90 s a simulated bit) |
| delay | 15.0 | 15.1 | 16.1 |
| offset | 31.7 | 30.5 | 31.4 |
| blocks | 9.4 | 8.9 | 9.7 |
| logic | 3.1, one run without corners | | |
| integrator | 5.5 | 5.7 | 5.7 |
| calibration | 0.1 | 0.1 | 0.1 |
| fault logic_votes_after_rotation, logic | 3.1 |  |  |
| fault flow_word_clock_in_ns, flow | 0.7 |  |  |
| fault integrator_capacitor_typo, blocks |  | 8.8 |  |
| fault integrator_pair_fins, blocks |  | 8.9 |  |

| phase of the sign-off run | wall time | CPU minutes that the benches printed |
|---|---|---|
| every bench of every corner | 3129 s (52.1 minutes) | 320.5 |
| planted faults | 283 s (4.7 minutes) | 21.6 |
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
| `make trim_mismatch` | the trim DAC's static steps over 200 mismatch draws at tt, ss and ff (doc/calibration.md, Mismatch) |
| `make offset_step` | the offset bench's seed 11000 at tt with a 2 ps and a 1 ps maximum step side by side |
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
