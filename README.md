# tavintegrating_read_slice

tavintegrating_read_slice is the controller end of one DQ bit of an HBM-style DRAM interface. It receives 12.8 Gb/s read data (UI 78.1 ps) and the forwarded 6.4 GHz read strobe over a 4 mm silicon-interposer line, on ASAP7 at 0.7 V. It is a pre-layout design: every block is a hand-written SPICE subcircuit of ASAP7 transistors with ideal resistors and capacitors scaled over the corners.

The receiver is four interleaved integrate-and-dump matched filters, after "A CMOS Interface Circuit for Detection of 1.2Gb/s RZ Data" (the matched filter and its integrate, hold and dump phases). Each path integrates the pad voltage against VREF for exactly one UI, over a window formed by two overlapping quadrature phases. It then holds for one UI while its StrongARM slicer decides, and dumps. Quarter-rate clocking gives each path that hold time without return-to-zero data. The quadrature 3.2 GHz phases come from the strobe through a strobe receiver, a delay line with switched MOS-gate loads and a master-slave divider.

```
 DRAM bench (40 ohm, PRBS)             read slice
 aggressors ─┐
 dq driver ──┼═ 4 mm coupled RLGC ═► dq pad ─┬─► integrator x4 ─► slicer x4 ─► retimer ─► demux 1:2 ─► rx0..rx7 @ 1.6 GHz
 aggressors ─┘   (150 fF each end)          └─ tx_driver (high-Z on read)            vref_gen, bias_gen
 rdqs_t/c ══ 4 mm lines ════════════════► strobe_rx ─► delay_line ─► divider ─► window_gen x4 (p0..p3, 3.2 GHz)
```

## Results

The datasheet (doc/datasheet.md) gives the slice's ports, registers and modes as built, and every row of the specification with its margin at wire = 1 and with every wire load doubled, in a table that `make datasheet` writes from signoff's figures. The tables below give more of each bench's figures.

Every figure below comes from the schematic (no block is drawn yet) or from the model on schematic block runs, and names the bench that made it. The lane and block figures are those of the sign-off run (`signoff run signoff/read_slice.toml` in `.ci/run` on a clean clone, on 8 cores). The lane compares 512 bits of PRBS7 in four bursts of 128, so it shows that the lane works and proves no low error rate. The eye at 1e-12 is the model's estimate with 1 ps rms jitter and 1 mV rms noise.

| lane (benches/lane.py, schematic) | tt | ss | ff | limit of the specification |
|---|---|---|---|---|
| bit errors, PRBS7 with both aggressors switching | 0 | 0 | 0 | 0 |
| bits compared, four bursts of 128 | 512 | 512 | 512 | at least 508 |
| held integrator eye height, worst path | 125.0 mV | 119.6 mV | 101.1 mV | at least 60 mV at ss |
| the model's held eye on the same bits (model) | 118.5 mV | 104.2 mV | 108.1 mV | |
| model error against the lane | 5.2 % | 12.8 % | 6.9 % | at most 20 % |
| eye width at the pad, dq less vref | 0.941 UI | 0.939 UI | 0.941 UI | at least 0.6 UI at ss |
| read energy, clock buffers included | 0.162 pJ/bit | 0.132 pJ/bit | 0.181 pJ/bit | read plus write at most 1.5 pJ/bit at tt |
| delay code and rotation, trained on the model | 89, 4 | 47, 5 | 64, 3 | |
| window phase against the bits, settled | -0.009 UI | 0.002 UI | -0.007 UI | |
| worst settled window less one UI | 0.70 ps | 0.46 ps | 0.94 ps | at most 3 ps (architecture) |
| committed lane parameters equal to the ones just built | yes | yes | yes | yes (own row) |
| CPU time a simulated bit, 656 simulated bits | 2.87 s | 2.75 s | 2.90 s | |

doc/held_eye_tt.png shows the held outputs of the four paths at their decisions in a tt lane run of the same circuits, drawn by `python3 benches/lane.py --plot doc/held_eye_tt.png` on this machine, which gave the sign-off run's 124.96 mV of held eye with 0 errors on code 89 and rotation 4. The 0s sit further from zero than the 1s, as the integrator's transfer does for negative inputs (at ss it holds +84 mV at +240 mV and -90 mV at -240 mV in the blocks bench).

The delay code and rotation are found by the training logic on the model at each corner (doc/lane.md), and no code is picked by hand. doc/training_trace_tt.png and doc/training_trace_ss.png show the RTL's delay sweep around the lane stand-in (`python3 benches/logic.py --trace tt --plot doc/training_trace_tt.png`).

| model on the block runs of each corner (benches/blocks.py) | tt | ss | ff | limit |
|---|---|---|---|---|
| worst-case held eye at byte width | 106.6 mV | 91.7 mV | 98.5 mV | at least 60 mV (own row) |
| the same with DBI-AC | 110.1 mV | 95.6 mV | 101.2 mV | |
| voltage budget's held eye after trimmed offset and noise, less 60 mV | 7.39 mV | 0.80 mV | 0.09 mV | at least 0 at ss (own row) |
| held eye at an estimated 1e-12, 1 ps and 1 mV rms | 118.0 mV | 94.9 mV | 112.4 mV | at least 40 mV (stretch) |
| word clocks from idle exit to the first error-free word | 19 | 19 | 19 | at most 64 |
| timing bathtub at 60 mV | 0.486 UI | 0.420 UI | 0.445 UI | |

| delay line (benches/delay.py) | tt | ss | ff | limit |
|---|---|---|---|---|
| largest step | 1.56 ps | 1.29 ps | 1.88 ps | at most 2.5 ps |
| monotonic | yes | yes | yes | yes |
| range, code 255 less code 0 | 181.2 ps | 224.6 ps | 158.8 ps | at least 94 ps (140 ps at ff, architecture) |
| duty error of cko and ckob | 0.27 ps | -0.37 ps | 0.30 ps | within 1 ps (own row) |

| integrator (benches/integrator.py, slicer as load) | tt | ss | ff | target of the architecture |
|---|---|---|---|---|
| gain at the slicer's decision, windows from window_gen | 1.204 | 1.102 | 1.163 | at least 0.85, spread within 1.4 to 1 (1.23 over eight corners) |
| current source margin, dq at vref ± 190 mV | 119.8 mV | 84.0 mV | 159.2 mV | at least 50 mV at ss (64.1 mV at ss_high_vddq) |
| on-side margin, dq at 0 V for a window | 141.0 mV | 41.6 mV | 179.9 mV | above 0 |
| held value change after the preceding bit flips | 6.2 mV | 3.9 mV | 9.9 mV | at most 10 mV (own row) |
| offset σ of integrator and slicer, 200 draws at tt with bias_gen drawn (`make integrator_mismatch`) | 11.7 mV, 12.0 mV with the slicer's share over the lowest gain | | | at most 15 mV (architecture) |
| σ of the tails' current from bias_gen's mismatch (`make bias_sensitivity`) | | 6.99 % | | at most 8 % at ss (architecture) |

| logic (benches/logic.py, RTL in Icarus around the lane stand-in) | result |
|---|---|
| cases, reset test among them | 11, 0 failures |
| codes found (tt, ss, ff) | 89 and 4, 47 and 5, 64 and 3 |
| word clocks from idle exit to the first error-free word | 14 at 12.8 Gb/s, 19 at 6.4 Gb/s |
| synthesis (`make synth`) | 3,203 generic cells, 585 flip-flops |

The rows that are not met yet, and every block and fault of the specification that is not built yet, are listed in signoff/pending with their reasons, and `make test` prints that list. The largest open items are the trim DAC and the offset bench, the half-rate mode, the write path and the logic's OpenROAD flow. The crossed corners (`make crossed`) are recorded in doc/integrator.md, doc/block_benches.md and doc/failures.md, and the design review's findings with the test or run that covers each in doc/design_review.rst.

Window edges are drawn at ss with every wire load doubled (`make window_mismatch`, 16 seeds of window_gen and the integrator's window and hold drivers): the window's σ is 0.63 ps over the 64 paths, so the lane's worst settled windows above plus three σ come to 2.59, 2.35 and 2.83 ps at tt, ss and ff, within the architecture's 3 ps. With the largest σ of one path (0.76 ps) ff would reach 3.22 ps. The lane was not run with every wire load doubled (doc/block_benches.md).

Three slips are planted as patches in tests/faults/, and the sign-off run applies each to a copy. Calibration votes taken after the barrel shift fail the logic bench. The integrator's input pair written with 4 fins where 48 belong, and the integrating capacitors written as 22 fF where 8 fF belong, each take the model's voltage budget at ss below the held eye limit (row model_budget_margin: -29.5 and -20.7 mV on patched copies of this design), and the 22 fF typo also takes the worst-case held eye at ss to 59.2 mV.

The lane runs as four read bursts side by side at each corner, 164 simulated bits a burst, with a time step of at most 2 ps (doc/lane.md), at 2.7 to 2.9 CPU seconds a simulated bit, so 30 to 32 CPU minutes a corner for the bursts alone. Every bench of every corner starts at once. In `.ci/run` on a clean clone of this design (8 cores, empty HOME) the spec check took 1,472 s and the three faults 223 s, so the whole sign-off run took about 28.3 minutes against the 30 that the plan allows. The whole of `.ci/run`, with installation and pytest, took 28.8 minutes and 201 CPU minutes, and ended SIGNOFF OPEN. The two circuit faults now rerun the blocks bench at ss alone, because the row they fail is held at ss.

The CPU minutes of each bench, as the bench printed them in its command log, and the wall time of each phase come from the sign-off run of commit 8f9e340 in `.ci/run`. The delay and integrator benches printed no CPU time in that run. `.ci/run` keeps its output in build/ci.log, and `python3 -m readslice.report runplan` rewrites this table from that log and build/signoff/read_slice.

<!-- run plan: written by python3 -m readslice.report runplan -->
| CPU minutes a run | tt | ss | ff |
|---|---|---|---|
| lane | 31.4 (2.87 s a simulated bit) | 30.1 (2.75 s a simulated bit) | 31.7 (2.90 s a simulated bit) |
| delay | not measured | not measured | not measured |
| blocks | 6.7 | 6.5 | 7.6 |
| logic | 2.0, one run without corners | | |
| integrator | not measured | not measured | not measured |
| fault logic_votes_after_rotation, logic | 1.6 |  |  |
| fault integrator_capacitor_typo, blocks |  | 6.2 |  |
| fault integrator_pair_fins, blocks |  | 6.5 |  |

| phase of the sign-off run | wall time | CPU minutes that the benches printed |
|---|---|---|
| every bench of every corner | 1472 s (24.5 minutes) | 116.0, without delay and integrator, which printed none |
| planted faults | 223 s (3.7 minutes) | 14.4 |
<!-- end of the run plan -->

## Using it

The project needs these tools on the machine: ngspice 45 with the ASAP7 kit under $PDK_ROOT (BSIM-CMG through OSDI), Icarus Verilog 13, Yosys with read_slang, Python 3.11 with the packages of requirements.txt (cocotb among them), GNU make, and `signoff`, the sign-off command of this workplace. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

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
| `make synth`, `make tables` | synthesis of the logic in Yosys, and the sizing tables |

Each block bench also runs alone, for example `SIGNOFF_CORNER=ss python3 benches/integrator.py`, and SIGNOFF_CORNER may name a crossed corner of readslice/spice.py.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one leaf block a file, and read_slice.sp, which wires them (doc/blocks.md gives the ports and the path timing) |
| channel/ | the interposer model and its generator (doc/channel.md) |
| benches/ | the lane bench and the block benches, each a Python script that writes and runs ngspice decks, and the logic bench |
| rtl/ | the training logic in SystemVerilog (doc/logic.md) |
| model/ | the peak-distortion model and the lane parameters it writes (doc/model.md) |
| readslice/ | the ngspice runner, PRBS generators, DRAM bench sources and measurement code |
| sizing/ | gm/ID and inverter delay tables of the kit, with their generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | block notes, the design review and the design failures |
| tests/ | pytest tests, with inputs written by the project in tests/cases/, the cocotb cases of the logic in tests/logic/ and the planted faults in tests/faults/ |
