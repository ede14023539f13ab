# Read slice datasheet

The read slice is the controller end of one DQ bit of an HBM-style DRAM interface on ASAP7 at 0.7 V. It receives 12.8 Gb/s read data and the forwarded 6.4 GHz read strobe over a 4 mm interposer line. Four interleaved integrate-and-dump paths each integrate the pad against vref for one UI, hold while a StrongARM slicer decides, and dump. Their windows come from the strobe through a strobe receiver, a clock select, a switched-load delay line and a master-slave divider. A retimer and a 1:2 demux hand 8 bits at 1.6 GHz to the logic, which makes 16-bit words, brings them to the 800 MHz word clock, checks PRBS7 and trains the delay code and word rotation. It is a pre-layout design. Every block is a SPICE subcircuit of kit transistors with ideal resistors and capacitors, and no block is drawn, so every figure below comes from the schematic or from the model on schematic block runs.

## Ports

The analog ports are those of circuits/read_slice.sp. Logic levels are 0 V and vdd, and the pad and strobe pins swing between 0 V and vddq around vref = vddq/2.

| port | direction | supply domain | function |
|---|---|---|---|
| vdd | supply | vdd | 0.7 V ±5 % core supply of every block |
| vss | supply | | ground |
| vddq | supply | vddq | 0.4 V ±5 % interposer I/O supply of vref_gen and the write driver's output stage |
| dq | in and out | vddq | data pad: input of the four integrators, output of the write driver |
| rdqs_t, rdqs_c | in | vddq | forwarded 6.4 GHz read strobe pair, edge-aligned with the data |
| lck | in | vdd | controller's free-running 6.4 GHz clock, which clocks bias_gen's switched-capacitor resistor |
| lckb | in | vdd | complement of lck, to the clock select |
| local | in | vdd | high during calibration: the clock select passes lck and lckb to the delay line instead of the strobe |
| en | in | vdd | enables bias_gen and strobe_rx, low in idle |
| rst | in | vdd | holds the divider and the demux's dividers in reset, released in the static part of the read preamble |
| half | in | vdd | 6.4 Gb/s mode of the delay line and the integrators |
| code0 to code7 | in | vdd | delay code, code0 the LSB (3 thermometer MSBs, 5 binary LSBs) |
| oe | in | vdd | write driver enable, low on read so the driver is high-Z |
| txd | in | vdd | write data into the driver |
| seg0 to seg7 | in | vdd | write driver segment code |
| rx0 to rx7 | out | vdd | received bits, rx0 the earliest, launched on the rising edge of ck_rd2 |
| ck_rd2 | out | vdd | 1.6 GHz read clock, on whose falling edge the logic captures rx0 to rx7 |
| ck_rd4 | out | vdd | 800 MHz clock of the logic's deserialiser |
| cal | in | vdd | offset calibration: ties dq to vref through cal_switch and stiffens vref_gen (doc/calibration.md) |
| sign0 to sign3 | in | vdd | trim sign of path k, high for a negative trim |
| trim0_0 to trim3_4 | in | vdd | trim code of path k, bit b on trimk_b, trimk_0 the LSB |

The trim DAC, the calibration switch and the clock select are described in doc/calibration.md. The logic's own ports are in doc/logic.md, and each block's ports in doc/blocks.md.

## Registers

The register block (rtl/slice_regs.sv) has 16-bit registers on the word clock, and unused bits read 0. Training writes the trims when calibration ends, and the delay code and rotation of the present rate when the rotation search passes. Idle keeps every code.

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0 | CONTROL | rw | 0x0001 | [0] idle, [1] half (6.4 Gb/s), [2] train, [3] calibrate, [4] clear counts (the last three take effect on a write of 1), [5] cal and [6] local clock for bring-up, which the sequencer also raises while it calibrates |
| 1 | STATUS | r | 0 | [3:0] path offset failures, [8:4] time-out and failure flags, [9] busy, [10] done, [11] pass, [12] run state |
| 2 to 5 | TRIM0 to TRIM3 | rw | 0 | [4:0] trim code of path k, [5] sign (1 for a negative trim) |
| 6 | DELAY_FULL | rw | 0 | [7:0] delay code at 12.8 Gb/s |
| 7 | DELAY_HALF | rw | 0 | [7:0] delay code at 6.4 Gb/s |
| 8 | ROTATION_FULL | rw | 0 | [3:0] word rotation at 12.8 Gb/s |
| 9 | ROTATION_HALF | rw | 0 | [3:0] word rotation at 6.4 Gb/s |
| 10 | SEGMENT | rw | 0x00FF | [7:0] write driver segments |
| 11 | ERROR_COUNT | r | 0 | bit errors in the run state, saturating |
| 12 | CHECKED_WORDS | r | 0 | words checked in the run state, saturating |
| 13 | WAKE_WORDS | r | 0 | [7:0] word clocks from idle exit to the first error-free word, [15] valid |
| 14 | BIAS_WAIT | rw | 4 | [7:0] word clocks from idle exit to the divider release |
| 15 | DWELL_TIMEOUT | rw | 64 | [7:0] word clocks that a dwell may take |
| 16 | LOOP_TIMEOUT | rw | 128 | [7:0] word clocks that a loop may take, in units of 256 |
| 17 | CAL_WAIT | rw | 64 | [7:0] word clocks from the rise of cal to the first word that calibration votes on (80 ns for vref to settle) |

doc/logic.md gives each STATUS bit and the training sequence.

## Modes as built

**Read at 12.8 Gb/s.** The transistor lane carries PRBS7 from the 40 ohm DRAM bench driver through the interposer model into the whole slice, with both first neighbours switching, at tt, ss and ff. It compares 512 bits at each corner on the delay code and rotation that the logic trained on the model. 512 bits show that the lane works and prove no low error rate. The eye at 1e-12 is the model's estimate with 1 ps rms jitter and 1 mV rms noise.

**Training.** The sequencer in rtl/ calibrates the four paths' offsets, sweeps the delay code, takes the centre of the lowest passing run within 4 codes of the widest and searches the 16 word rotations. It runs in Icarus around the lane stand-in, a word-level model of the lane built from each corner's block runs, and never around the transistors. The lane bench runs that training at its own corner before its bursts.

**Calibration.** While the bus is idle, the sequencer raises cal and local_clock together. cal_switch ties the pad to vref, vref_gen switches a 2 kΩ pair onto vref, and clock_select feeds the delay line from the controller's 6.4 GHz clock. After CAL_WAIT word clocks (64, 80 ns) the sequencer searches each path's trim by successive approximation on majority votes, sign first and then each code bit from the top. Each path's trim DAC adds a signed current to one integrator output while its window is open. In the sign-off run of e1d1691 (schematic) its input-referred step was at most 3.22, 3.63 and 3.14 mV at tt, ss and ff, its range ±74.0, ±95.0 and ±66.1 mV, and it was monotonic at each corner without mismatch. With mismatch its carries are not monotonic in every draw (signoff/pending trim_dac_carry). The offset bench drew 16 seeds of four paths at each corner and trimmed every path to within 6.51, 7.46 and 9.48 mV at tt, ss and ff, from pre-trim offsets of σ 13.4, 13.9 and 15.4 mV. vref was within 0.32 mV of vddq/2 at the first vote at every corner. The lane runs no calibration on transistors. The offset bench runs the search there with one decision a step.

**Half rate.** half exists at the circuit and in the logic, which stores a delay code and rotation for each rate. The delay line does not use half yet, so its steps stay those of full rate, and with half high each integrator switches in another 8 fF × cscale on each output. The integrator's NMOS gate part of the integrating capacitance is not doubled, so the gain at 6.4 Gb/s is not yet that of full rate (doc/integrator.md). No bench runs the transistors at 6.4 Gb/s, so the half-rate eye row is not measured.

**Idle.** en low turns off bias_gen, its switched-capacitor clock and strobe_rx, and rst holds the dividers, while vref stays on and the registers keep every code. Stored codes hold only near the temperature and supply at which they were trained, because the strobe path's delay follows both and the data path's does not. At the slow corner, codes trained at 105 °C read with bit errors at 0 °C, so the slice must be trained again after such a move. The word count from idle exit to the first error-free word, with codes trained at the same corner, comes from the model: the RTL's count from an Icarus run of the logic's idle exit inside the blocks bench's own run, the worse of 12.8 and 6.4 Gb/s, plus the bias settling of the same run beyond the 4 word clocks of BIAS_WAIT. The DRAM's read latency is not part of the count. The lane's read bursts start from the settled idle lane with en high, so the lane does not print a count of its own yet.

**Write.** The segmented write driver is built and sits high-Z on the pad in every read run. The serialisers and the logic's 16:8 write stage are not built, so the write energy is not measured.

## Results

The table is written by `make datasheet` (readslice/report.py) from signoff's own figures, values.csv of the sign-off run and of `make wire2`, and the limits of signoff/read_slice.limits.toml and signoff/read_slice.toml. Edit the script, not the table. `make wire2` runs the lane, blocks, delay, integrator and calibration benches at tt, ss and ff with every wire load doubled (`--at wire=2`), about 165 CPU minutes on 8 cores, and keeps signoff's table as build/wire2/summary.md. The logic bench simulates RTL, which has no corners and no wire loads, so it is not run at wire = 2.

The margin is the figure less the limit for a minimum and the limit less the figure for a maximum, at the worst of the corners where the row holds. A figure in parentheses was measured at a corner where the row does not hold and gives no margin. A row that a run did not measure has no margin. The offset, half-rate and write rows have no bench yet (signoff/pending). The wake_words figures hold with codes trained at the same corner (Idle, above). The flow rows are the routed logic's, which has no corners and no wire loads (doc/logic.md, Flow). The table holds the specification's and the own [[spec]] rows, so the energy goal (read plus write energy) is not in it. The lane prints its committed lane parameters' check only with no corner parameter moved, so lane_parameters_current has no figure at wire = 2.

The wire = 1 columns come from the sign-off run of commit e1d1691 (`signoff run signoff/read_slice.toml` in `.ci/run` on a clean clone, 8 cores), whose circuits, logic and benches are those of this tree. The wire = 2 columns come from `make wire2` on the same circuits and benches, run alone on the machine after it. Two of its runs stopped on their own checks: the blocks bench at ss, whose trim sweep's code change fell after a window had begun, and the lane at ff, whose settling run's bias still moved 0.27 mV in its last ns (signoff/pending, wire2_blocks_ss and wire2_lane_ff). signoff kept none of the lane's wire = 2 figures, so those cells read not measured. The lane's own run at tt with wire = 2 read 0 errors in 512 bits on code 52 and rotation 6, with a held eye of 110.73 mV and an integrating window 2.13 ps from one UI (build/wire2, not in the table). The voltage budget's margin is judged at ss alone, and at ff it ends under the limit (doc/model.md). window_width is the integrating window, measured on the integrator's win at the levels where its steering switches take half their share of the current (doc/lane.md). It misses the architecture's 3 ps at ff, because at ff the switches conduct from win levels near 0.24 vdd, and it stands open in signoff/pending.

<!-- results table: written by `make datasheet` (python3 -m readslice.report datasheet) -->
| Row | Source | Unit | Limit | tt, wire 1 | ss, wire 1 | ff, wire 1 | tt, wire 2 | ss, wire 2 | ff, wire 2 | margin, wire 1 | margin, wire 2 | margin moves, wire 1 to 2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `prbs_tt` | schematic lane | errors | at most 0 | 0 |  |  | not measured |  |  | 0 at tt | not measured | not measured |
| `prbs` | schematic lane | errors | at most 0 | 0 | 0 | 0 | not measured | not measured | not measured | 0 at tt, ss, ff | not measured | not measured |
| `prbs_bits` | schematic lane | bits | at least 508 | 512 | 512 | 512 | not measured | not measured | not measured | +4 at tt, ss, ff | not measured | not measured |
| `held_eye` | schematic lane | mV | at least 60 |  | 128.4 |  |  | not measured |  | +68.41 at ss | not measured | not measured |
| `pad_eye_width` | schematic lane | UI | at least 0.6 |  | 0.9392 |  |  | not measured |  | +0.3392 at ss | not measured | not measured |
| `model_agreement` | model against schematic lane | % | at most 20 | 3.74 | 2.7 | 6.04 | not measured | not measured | not measured | +13.96 at ff | not measured | not measured |
| `offset_trimmed` | schematic mismatch bench | mV | at most 10 | 6.505 | 7.456 | 9.475 | not measured | not measured | not measured | +0.525 at ff | not measured | not measured |
| `offset_samples` | schematic mismatch bench | paths | at least 64 | 64 | 64 | 64 | not measured | not measured | not measured | 0 at tt, ss, ff | not measured | not measured |
| `delay_step` | schematic delay line | ps | at most 2.5 | 1.689 | 2.34 | 1.304 | 1.633 | 2.081 | 1.282 | +0.16 at ss | +0.419 at ss | +0.259 |
| `delay_monotonic` | schematic delay line | 1 if every step is positive | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | 0 at tt, ss, ff | 0 at tt, ss, ff | 0 |
| `delay_range` | schematic delay line | ps | at least 94 | 199.4 | 264.1 | 162.1 | 204.9 | 273.1 | 165.4 | +68.1 at ff | +71.4 at ff | +3.3 |
| `halfrate_height` | schematic integrator and slicer | % | at most 20 |  | not measured |  |  | not measured |  | not measured | not measured | not measured |
| `read_energy` | schematic lane | pJ/bit | at most 1.5 | 0.163 |  |  | not measured |  |  | +1.337 at tt | not measured | not measured |
| `write_energy` | schematic serialiser and driver into the channel, PRBS7 at 12.8 Gb/s | pJ/bit | at most 1.5 | not measured |  |  | not measured |  |  | not measured | not measured | not measured |
| `wake_words` | model | word clocks | at most 64 | 19 | 19 | 19 | not measured | not measured | not measured | +45 at tt, ss, ff | not measured | not measured |
| `eye_1e12` | model | mV | at least 40 (stretch) | 111.1 | 112.7 | 97.73 | not measured | not measured | not measured | +57.73 at ff | not measured | not measured |
| `logic_failures` | RTL | failures | at most 0 | 0 |  |  | not run | not run | not run | 0 at tt | not run | not run |
| `logic_cases` | RTL | cases | at least 8 | 17 |  |  | not run | not run | not run | +9 at tt | not run | not run |
| `flow_violations` | routed logic | violations | at most 0 | 0 |  |  | not run | not run | not run | 0 at tt | not run | not run |
| `flow_setup_slow` | routed logic | ps | at least 0 | 53.04 |  |  | not run | not run | not run | +53.04 at tt | not run | not run |
| `flow_hold_slow` | routed logic | ps | at least 0 | 40.55 |  |  | not run | not run | not run | +40.55 at tt | not run | not run |
| `flow_setup_fast` | routed logic | ps | at least 0 | 267.6 |  |  | not run | not run | not run | +267.6 at tt | not run | not run |
| `flow_hold_fast` | routed logic | ps | at least 0 | 22.48 |  |  | not run | not run | not run | +22.48 at tt | not run | not run |
| `cal_vref_error` | schematic vref_gen, cal_switch and the pad on the interposer with the DRAM end open | mV | at most 1 | 0.05102 | 0.3174 | 0.02999 | 0.05111 | 0.3174 | 0.02946 | +0.6826 at ss | +0.6826 at ss | -1e-05 |
| `cal_switch_leakage` | schematic cal_switch with cal low | uA | at most 1 | 0.001397 | 0.01503 | 0.0006651 | 0.001397 | 0.01503 | 0.0006651 | +0.985 at ss | +0.985 at ss | 0 |
| `integrator_gain` | schematic integrator |  | at least 0.85 | 1.116 | 1.091 | 1.013 | 1.094 | 1.058 | 0.9991 | +0.163 at ff | +0.1491 at ff | -0.0139 |
| `integrator_headroom` | schematic integrator | mV | at least 0 | 148.7 | 41.14 | 191.4 | 147.5 | 40.97 | 189 | +41.14 at ss | +40.97 at ss | -0.17 |
| `integrator_tail_margin` | schematic integrator | mV | at least 50 |  | 83.06 |  | (125.1) | 83.68 | (166.9) | +33.06 at ss | +33.68 at ss | +0.62 |
| `integrator_monotonic` | schematic integrator |  | at least 0 | 0.0187 | 0.086 | 0.008232 | 0.01865 | 0.0856 | 0.008245 | +0.008232 at ff | +0.008245 at ff | +1.3e-05 |
| `integrator_history` | schematic integrator | mV | at most 10 | 5.68 | 3.692 | 9.421 | 5.65 | 3.493 | 9.478 | +0.579 at ff | +0.522 at ff | -0.057 |
| `trim_dac_step` | schematic trim_dac on the integrator with window_gen and the slicer as load | mV | at most 4 | 3.217 | 3.63 | 3.136 | not measured | not measured | not measured | +0.3703 at ss | not measured | not measured |
| `trim_dac_range` | schematic trim_dac on the integrator with window_gen and the slicer as load | mV | at least 60 | 74.03 | 95 | 66.07 | not measured | not measured | not measured | +6.067 at ff | not measured | not measured |
| `trim_dac_monotonic` | schematic trim_dac on the integrator with window_gen and the slicer as load |  | at least 0 | 0.8039 | 0.8435 | 0.7305 | not measured | not measured | not measured | +0.7305 at ff | not measured | not measured |
| `model_worst_eye` | model on schematic block runs | mV | at least 60 | 100.7 | 110 | 85.88 | not measured | not measured | not measured | +25.88 at ff | not measured | not measured |
| `model_budget_margin` | model on schematic block runs | mV | at least 0 |  | 13.42 |  |  | not measured |  | +13.42 at ss | not measured | not measured |
| `delay_range_fast` | schematic delay line | ps | at least 140 |  |  | 162.1 | (204.9) | (273.1) | 165.4 | +22.1 at ff | +25.4 at ff | +3.3 |
| `strobe_duty` | schematic strobe_rx, clock_select and delay_line | ps | at least -1, at most 1 | 0.883 | 0.9434 | 0.9361 | 0.6898 | 1.036 | 0.8047 | +0.0566 at ss | -0.036 at ss | -0.0926 |
| `clock_select_duty` | schematic clock_select passing lck and lckb from the clock buffer | ps | at least -1, at most 1 | -0.1584 | -0.7945 | 0.2924 | -0.1231 | -0.6204 | 0.2965 | +0.2055 at ss | +0.3796 at ss | +0.1741 |
| `strobe_lost_pulses` | schematic strobe_rx, clock_select and delay_line from the idle state | pulses | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 at tt, ss, ff | 0 at tt, ss, ff | 0 |
| `strobe_rx_power` | schematic strobe_rx | mW | at most 0.5 | 0.1713 | 0.144 | 0.2155 | 0.2061 | 0.182 | 0.2463 | +0.2845 at ff | +0.2537 at ff | -0.0308 |
| `lane_parameters_current` | schematic lane | 1 if equal | at least 1 | 1 | 1 | 1 | not measured | not measured | not measured | 0 at tt, ss, ff | not measured | not measured |
| `window_width` | schematic lane | ps | at most 3 | 1.77 | 0.53 | 3.32 | not measured | not measured | not measured | -0.32 at ff | not measured | not measured |
| `flow_unconstrained` | routed logic | endpoints | at most 0 | 0 |  |  | not run | not run | not run | 0 at tt | not run | not run |
| `flow_derate` | routed logic | % | at least 5 | 5 |  |  | not run | not run | not run | 0 at tt | not run | not run |
| `logic_cal_wait` | RTL | word clocks | at least 0 | 0 |  |  | not run | not run | not run | 0 at tt | not run | not run |
<!-- end of the results table -->

## Plots

![Insertion loss of the interposer line](channel_loss.png)

Insertion loss of the 4 mm line with and without the 150 fF ends, from the project's RLGC channel model, drawn by `python3 channel/rlgc.py` (doc/channel.md).

![Held outputs at tt](held_eye_tt.png)

Held outputs of the four paths at their decisions, schematic lane at tt, drawn by `SIGNOFF_CORNER=tt python3 benches/lane.py --plot doc/held_eye_tt.png` on the circuits of this tree. The run gave 116.08 mV of held eye and 0 errors in 512 bits on code 205 and rotation 7, which training found before it took the lowest run within 4 codes of the widest. It was not redrawn at the present code 105 and rotation 6, on which the sign-off run held 115.16 mV.

![Held outputs at ss](held_eye_ss.png)

The same at ss, schematic lane, drawn by `SIGNOFF_CORNER=ss python3 benches/lane.py --plot doc/held_eye_ss.png`. The run gave 129.47 mV of held eye and 0 errors in 512 bits on code 159 and rotation 9, the code before the centring change. It was not redrawn at the present code 84 and rotation 8, on which the sign-off run held 130.55 mV.

![Timing bathtub at ss](bathtub_ss.png)

Worst-case held eye at byte width against the window phase, from the model on schematic block runs at ss. The block runs come from `signoff sim signoff/read_slice.toml blocks --corner ss --out build/sim_param_ss` on the circuits of this tree, which gave the same figures as the sign-off run's blocks bench at ss, and the plot from `python3 -m readslice.bathtub build/sim_param_ss/spec/blocks/ss/blocks doc/bathtub_ss.png`, which calls the model's own functions on that run's pulse and transfer files. The eye stays at or above the 60 mV limit over 0.504 UI, centred at +0.027 UI, where the worst case is 112.0 mV. Less the trimmed offset and the noise at 1e-12 (dashed), the centre keeps 14.7 mV above the limit, which is the voltage budget's margin (row model_budget_margin). The grey curve is the held eye on the lane's own PRBS patterns, and the green one the worst case under the DBI-AC bound. doc/model.md describes the model.
