# Peak-distortion model and the blocks bench

## Design

The receiver decides on the integral of the pad voltage over a one-UI window, so the model works on integrated pulse responses rather than on samples. For bits b on the victim and its four coupled neighbours, the pad voltage less vref is

    x(t) = x_low + sum over lines and bits m of b[line][m] · p_line(t − m·UI)

where x_low is the pad less vref with every line low and p_line is the line's one-UI pulse response above that level. The path that takes bit n integrates from t_n = d_strobe + (n + φ)·UI for one UI and holds

    held[n] = (1/UI) ∫ g(x(t)) dt over [t_n, t_n + UI]

Here d_strobe is the delay from a strobe edge at the DRAM to its crossing at the pad and φ is the window phase, so φ = 0 is a window that opens when the strobe edge of its bit arrives at the pad (the phase that the lane bench prints). g is the integrator's held output at the slicer's decision against a constant dq less vref, measured with the slicer as its load. The pair is degenerated but still compresses at ±190 mV, and g carries that compression. This is exact for a memoryless input stage.

Peak-distortion analysis picks the bits from the linear cursors c_line[k] = (1/UI) ∫ p_line over the window k UI after bit 0's. The worst 1 sets every other bit whose cursor is negative and the worst 0 every bit whose cursor is positive. The byte's worst line sits in the middle of the 8 DQ and DBI, so it has two first and two second neighbours (n1 and p1 share one pulse response, n2 and p2 another). The DBI-AC bound lets at most four of the nine lines toggle between adjacent bits. Only the victim and its four neighbours move the held value, so the bound forbids all five toggling together, and the worst legal pattern is found by dynamic programming over the 32 states of the five lines. Each worst pattern's waveform x(t) then goes through g before it is integrated, and the held eye height is held(worst 1) less held(worst 0).

| output | method |
|---|---|
| worst-case held eye, with and without DBI-AC | the two worst patterns through g at the centre phase |
| timing bathtub | worst-case held eye at each window phase from −0.5 to +0.5 UI in steps of 0.01 UI. The width is the run of phases around the best eye at or above the 60 mV limit, and the centre is its middle. |
| pad eye width | the same worst-case picks made at each instant of the UI on the pad voltage itself, open where the worst 1 is above vref and the worst 0 below it |
| statistical eye at 1e-12 | below |
| held eye on given bits | `model.eye.sequence_held(pulses, transfer, victim_bits, neighbours, phase)` gives every bit's held value, with every line low before bit 0, and `model.eye.sequence_eye` the lowest 1 less the highest 0 |
| wake words | the worse of the RTL's counts at 12.8 and 6.4 Gb/s from idle exit to the first error-free word, from an Icarus run in the same bench, plus the bias settling in word clocks (1.25 ns, rounded up) beyond the RTL's bias wait (BIAS_WAIT, read in that run) |

The statistical eye treats every bit other than the victim's own as an independent fair coin. The density of the window average is the product of two-point factors, built by convolution on a 20 uV grid. Jitter of 1 ps rms moves the window phase (both edges together), so the density is a mixture over phase offsets out to ±8 σ in steps of σ/4 with Gaussian weights, and 1 mV rms of input noise is convolved in last. The inner levels x1 and x0 are where the 1 and the 0 each reach a tail of 1e-12, and the eye is g(x1) − g(x0). Passing the window average through g rather than each waveform is exact for a linear integrator and slightly understates the compression of the inner levels.

The RTL's latency comes from the blocks bench's own run: after the model it runs the logic's idle exit in Icarus on the lane parameters it has just built, at both rates, with the stored codes written through the register bus (doc/logic.md, Idle and wake), and model/budget.py holds no figure of the RTL. The RTL's count already holds the word clocks that the sequencer waits for the bias (BIAS_WAIT, 4 at reset), so the block runs' settling adds only what lies beyond them. The DRAM's read latency is not part of the count and is stated beside it.

## Files

The blocks bench writes two files in `pulses/` of its run folder. pulses.txt is ngspice's wrdata output with a header line of column names: time, the pad voltage less vref (dq_less_vref) and the strobe at the pad (strobe). It holds three one-UI pulses of one run at least 26 UI apart, on the victim, on the first neighbour n1 and on the second neighbour n2, with every other line held low. pulses.toml names the table and column and gives the corner, ui_ps, span_ui (24), lead_ui (2), strobe_delay_ps and the start of each pulse at the DRAM source under `[start_ps]` (victim, first_neighbour, second_neighbour). The model reads each pulse from lead_ui before its start to span_ui after it, less the straight line through the pad's value at its start and at the end of its record. The pulse has died out by then (every cursor past 16 UI is under 0.05 mV at each corner), and the line takes out the slow settling of vref over the run, about 0.1 mV/ns, which the analysis would otherwise add up over 24 cursors. transfer.toml holds the held output against dq less vref as two lists, input_v and held_v.

Reading fails with a clear error on a missing file, a missing key, a table that does not parse, a column that is not there, time that does not rise, or a table that ends before a pulse's record. It also fails when a pulse's record ends more than 0.5 mV from its start, because the straight line would then take out more than vref's settling. In `signoff sim signoff/read_slice.toml blocks --corner C` on these circuits (schematic) the line took out 0.12 to 0.25 mV at tt, 0.08 to 0.14 mV at ss and 0.13 to 0.45 mV at ff, the most on the victim's record, which comes first, so ff stands 0.05 mV inside the bound. A transfer fails with fewer than three levels, a value that is not a number, or inputs that do not rise.

The model takes the transfer as measured. Between two levels it interpolates on a straight line, and beyond the ends it continues the end segments, so a transfer that folds back, as a saturated integrator's can, gives the eye that it gives and no level is sorted or clipped. Whether the integrator is monotonic is judged by the integrator bench's own row (integrator_monotonic), not by the model.

## Blocks bench

`benches/blocks.py` runs three decks at its corner, at most two ngspice processes at a time, then the model, then the logic's idle exit in Icarus on the model's lane parameters. It includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST through readslice/spice.py and wires each block by its port names in circuits/, so a block whose ports it does not wire stops the run with the port's name. The runner stops with an error when PDK_ROOT is unset, because the header and the .spiceinit name the kit's models and bsimcmg.osdi under it. Before ngspice starts, it deletes every file that the deck's wrdata lines name in the run folder, so a run that dies early cannot be read from an older file.

Every run takes steps of at most 2 ps. Against 1 ps at tt the worst-case held eye moved by 0.4 mV, the fixed delay by 0.5 ps, the code step by 0.001 ps and the window width error by 0.002 ps, and the three runs took 273 CPU seconds against 473 (the three decks run alone at tt, schematic). In all three runs bias_gen's lck leaves a copy of the divider's output buffer, because two kit inverters of 2 and 3 fins swung it only from 0.06 to 0.48 V at ss with every wire load doubled and starved the bias (doc/failures.md).

| run | circuit | measures |
|---|---|---|
| pulses | one-UI pulses from the 40 ohm DRAM drivers through channel/interposer.sp. The pad carries the disabled tx_driver, four integrators (path 0 integrating with its outputs held by dump, the others shut), bias_gen, vref_gen and the wire loads of read_slice.sp, and the strobe pins carry strobe_rx. A strobe step starts with the victim's pulse. | pulse responses, the strobe's delay to the pad |
| transfer | bias_gen, vref_gen, window_gen, one integrator with its trim_dac and its slicer. The four phases and the 6.4 GHz local clock leave ideal-timed sources through copies of the divider's output buffer (readslice.spice.phase_driver), and each phase carries 4 fF of wire, 2.5 fF of retimer and demux gates (estimate) and the window_gen of the other three paths, as in the integrator bench. dq comes from a 40 ohm source and changes in the idle quarter of each cycle. en rises at 0.5 ns with dq 100 mV above vref for 24 windows, then 19 levels from −240 to +240 mV take one window each at trim code 0, then dq stays at vref while the trim code steps from −31 to −1 and from +1 to +31, one window each (−31 and +1 three). | held outp less outn at sclk's rise against the window average of dq less vref, bias settling, the trim DAC's step, range and monotonicity (doc/calibration.md) |
| strobe | the whole read slice at code 0 with rst released at 0.8 ns and 20 strobe edges from 1.0 ns, plus two more strobe_rx, clock_select and delay_line paths at codes 128 and 255 on the same pins | fixed delay, code step, the four window widths |

Each level's window in the transfer run is the first to open after its change, from win_b's measured edges. The change's whole 20 ps edge must fall while win_b is high, the next change must come after that window closes, and dq must stay within 2 mV of its window average from the opening to the closing, or the run fails. The held value is outp less outn at the first rising sclk after the opening, within a cycle. The bias has settled at the first decision after which every held value stays within 5 % of its final value, and the settling time is counted from en. The fixed delay runs from a strobe edge's crossing at the pad to the fall of path 0's win_b, pairing the n-th window with the 2n-th rising strobe edge and averaging the last three windows, which must agree within 1 ps. The delay lines' edges are paired with the strobe's from the end of the burst, because at ss the line at code 255 swallows the strobe's first edge. The code step is the delay of code 255 less code 0, over 255.

`python3 benches/blocks.py` runs one corner (SIGNOFF_CORNER) and writes budget.md and lane_parameters.toml to its run folder. At tt, ss or ff with no corner parameter moved it also writes the same file to build/lane_parameters/CORNER.toml. `make parameters` runs the blocks bench at the three corners and copies those files to model/lane_parameters/, which the logic bench reads, and the lane bench of the sign-off run compares the committed file of its corner with the one its own block runs build (row lane_parameters_current).

| figure | meaning |
|---|---|
| wake_words | word clocks from idle exit to the first error-free word, the DRAM's read latency not counted |
| rtl_wake_full_words, rtl_wake_half_words, rtl_bias_wait_words | the RTL's count at 12.8 and 6.4 Gb/s and BIAS_WAIT's reset value, from the Icarus run of the same bench |
| eye_1e12_mv | statistical held eye at 1e-12 at the centre phase |
| worst_eye_mv, worst_eye_dbi_mv | worst-case held eye without and with DBI-AC at the centre phase |
| trim_step_max_mv, trim_step_min_mv, trim_step_mean_mv | largest, smallest and mean input-referred trim step from −31 to +31: held outp less outn at each code with dq at vref, less that at code 0, over the transfer gain |
| trim_range_mv | smaller of the two input-referred full-scale trim shifts from code 0 |
| trim_monotonic | smallest trim step over the mean step, negative where the shift falls between neighbouring codes |
| budget_margin_mv | held eye left at the end of the voltage budget at the bench's corner, less the specification's 60 mV held eye limit (model/budget.py budget_margin) |
| bathtub_width_ui, bathtub_centre_ui | timing bathtub at the 60 mV limit |
| pad_eye_width_ui | worst-case eye width at vref on the pad |
| isi_crosstalk_mv | input-referred ISI and crosstalk of the worst case, each side |
| lane_pattern_eye_mv, lane_pattern_width_ui | held eye on the lane's own patterns (PRBS7 victim, PRBS9 and PRBS11 first neighbours, bits 32 to 543) at the centre of the phases where it is open, and the width of those phases |
| transfer_gain, held_mv_at_200mv | small-signal gain of g at 0 V, and the smaller of g(±200 mV) less g(0) |
| bias_settle_ns, fixed_delay_ps, code_step_ps, window_width_error_ps, strobe_delay_ps | from the block runs |
| centre_code | delay code that puts the window at the bathtub's centre |
| cpu_seconds | CPU time of the whole bench, its own and its children's, user and system |
| block_runs_cpu_seconds, rtl_wake_cpu_seconds | user CPU time of the ngspice runs, and CPU time of Icarus in the idle exit |

## Results

Model on the schematic block runs, with the RTL's idle exit in Icarus in the same run: `signoff sim signoff/read_slice.toml blocks --corner C --out build/sim_blocks_C` at tt, ss and ff on the circuits of this tree, one corner at a time on a machine shared with other runs. Each built lane parameters equal to the committed ones.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| wake words, the DRAM's read latency not counted | 19 | 19 | 19 | at most 64 (specification) |
| the RTL's count at 12.8 and 6.4 Gb/s (Icarus, same run) | 14, 19 | 14, 19 | 14, 19 |  |
| BIAS_WAIT at reset (Icarus, same run) | 4 | 4 | 4 |  |
| held eye at 1e-12, 1 ps and 1 mV rms (estimate) | 113.3 mV | 114.8 mV | 98.9 mV | at least 40 mV (stretch) |
| worst-case held eye, byte width | 102.6 mV | 112.0 mV | 86.7 mV | at least 60 mV (own row) |
| the same with DBI-AC | 105.9 mV | 116.8 mV | 88.9 mV |  |
| voltage budget's held eye less the 60 mV limit | 4.75 mV | 14.66 mV | -7.52 mV | at least 0 at ss (own row) |
| timing bathtub at 60 mV, width | 0.467 UI | 0.504 UI | 0.379 UI |  |
| its centre phase | +0.019 UI | +0.027 UI | +0.011 UI |  |
| worst-case pad eye width | 0.914 UI | 0.918 UI | 0.914 UI |  |
| ISI and crosstalk, input-referred, each side | 134.1 mV | 128.3 mV | 140.7 mV |  |
| held eye on the lane's patterns at its centre | 112.4 mV | 126.1 mV | 94.1 mV |  |
| phases where that eye is open | 0.909 UI | 0.888 UI | 0.918 UI |  |
| transfer gain at 0 V | 1.11 | 1.09 | 1.00 |  |
| g(±200 mV) less g(0), smaller side | 77.7 mV | 103.0 mV | 60.7 mV |  |
| bias settling from en | 1.68 ns | 1.38 ns | 1.99 ns |  |
| fixed delay at code 0, settled | 386.0 ps | 536.9 ps | 299.3 ps |  |
| the same, first window | 389.0 ps | 544.3 ps | 301.2 ps |  |
| code step | 0.785 ps | 1.044 ps | 0.636 ps |  |
| worst window width error | 0.43 ps | 1.00 ps | 0.56 ps |  |
| delay code at the centre phase (first of the passing runs) | 8 | 12 | 22 |  |
| user CPU time of the ngspice runs | 218.7 s | 258.2 s | 323.3 s |  |
| CPU time of Icarus in the idle exit | 1.9 s | 1.9 s | 1.1 s |  |
| CPU time of the whole bench | 229.3 s (3.8 minutes) | 269.5 s (4.5 minutes) | 333.3 s (5.6 minutes) | 4 minutes a corner (run plan) |

A second run at tt after the last change to the bench gave every figure above again, with 318.3 s of ngspice, 1.9 s of Icarus and 329.3 s (5.5 minutes) in all. The ngspice runs' CPU time moves with the load of the shared machine, and the Icarus run adds about 2 CPU seconds a corner. The whole bench stays over the run plan's 4 minutes at ss and ff in these runs, and at tt in the second.

These are the figures of the present circuits: bias_gen on lck divided by two with two switched capacitors in turn, and the 94-line write driver, with the transfer run's phases and every run's lck through a copy of the divider's output buffer. The new bias_gen settles its capacitors at every corner, so the tails carry 8 % less current at tt and 15 % less at ff than before, and the transfer gain spans 1.11 to 1.00. The ss transfer gain of 1.09 stands beside the integrator bench's 1.11. The lane's own comparison with the model is in doc/lane.md.

The same bench before and after the repair of its transfer run, with the previous bias_gen and write driver, at tt, ss and ff, and at ss and ff with every wire load doubled (`signoff sim signoff/read_slice.toml blocks --corner C [--at wire=2]`, model on schematic block runs). The figures before at wire = 1 are those of the sign-off run, which a rerun at ss on this machine repeated to the last digit (310 CPU seconds alone). The runs at wire = 2 were made here, with no other bench of this tree beside them.

| figure, before and after | tt | ss | ff | ss, wire = 2 | ff, wire = 2 |
|---|---|---|---|---|---|
| transfer gain at 0 V | 1.15, 1.19 | 0.91, 1.09 | 1.13, 1.14 | stopped, 1.00 | 1.10, 1.11 |
| worst-case held eye | 106.6, 110.5 mV | 91.7, 110.7 mV | 98.5, 100.3 mV | stopped, 99.9 mV | 95.2, 96.7 mV |
| voltage budget's margin | 7.39, 9.99 mV | 0.80, 13.66 mV | 0.09, 1.35 mV | stopped, 5.93 mV | -2.27, -1.17 mV |
| held eye at 1e-12 | 118.0, 122.0 mV | 94.9, 113.8 mV | 112.4, 114.1 mV | stopped, 102.8 mV | 109.0, 110.3 mV |
| wake words | 19, 19 | 19, 19 | 19, 19 | stopped, 19 | 19, 19 |
| CPU time of the ngspice runs | 404, 268 s | 390, 247 s | 459, 257 s | stopped, 204 s | 335, 214 s |

Before the repair the bench stopped at ss with wire = 2 in its transfer run ("no single window after the dq change at 0.434 ns", doc/failures.md). The margin at ff with wire = 2 stays below 0, where model_budget_margin, held at ss, does not judge it.

The worst case at ss leaves the budget below (budget.md of the ss run above). The voltage column is input-referred on each side of vref except the held rows, and offset and noise reach the output through the transfer's small-signal gain. In the timing column, half a step and the jitter can each move the window either way, so each counts twice against the opening of the held eye.

| voltage at ss | mV | timing at ss | ps |
|---|---|---|---|
| pad signal, VDDQ/2 | 190.0 | UI | 78.1 |
| ISI and crosstalk, worst case (model) | 128.3 | pad eye width, worst case (model) | 71.7 |
| offset after trim | 10.0 | opening of the held eye at 60 mV (model) | 39.4 |
| noise at 1e-12 (7.03 × 1 mV) | 7.0 | window width error (schematic) | 0.3 |
| margin, input-referred | 44.7 | delay step / 2, largest step | 1.2 |
| held eye, worst case (model) | 112.0 | jitter at 1e-12 (7.03 × 1 ps) | 7.0 |
| held eye less offset and noise | 74.7 | margin | 22.5 |
| held eye limit | 60.0 | | |
| margin of the held eye (budget_margin_mv) | 14.7 | | |

The offset and the noise on both sides take 37.3 mV of the worst case through the ss gain of 1.09, and the row model_budget_margin, held at ss, keeps 14.7 mV. Before the transfer run's repair the same budget kept 0.80 mV at ss with the gain of 0.91 that the bench inverters' phases gave. At ff the budget now ends 7.5 mV under the limit (1.35 mV above it with the previous bias_gen), because the ff gain fell to 1.00 while the trimmed offset and the noise stay input-referred, and the row, held at ss where the architecture's budget is taken, does not judge it. The worst case alone (86.7 mV) and the estimate at 1e-12 hold at ff. The worst case alone and the estimate at 1e-12 hold at every corner run. The statistical eye at 1e-12 lies above the worst case, because every worst pattern is rarer than 1e-12. The transfer gain at 0 V spans 1.11 at tt to 1.00 at ff. The lane compares the model with the transistors on its own bits (doc/lane.md).

The budget's offset after trim is the specification's 10 mV, the limit that the offset bench judges, and not half of the trim DAC's measured step (about 1.2 mV at tt, doc/calibration.md), because the trimmed offset also holds the DAC's mismatch at its carries. The lane parameters trim_step_mv and trim_range_mv are the transfer run's mean trim step and trim range at the corner, which the logic bench's stand-in uses for its trims.

## Tests

tests/test_model.py checks the model on known answers: a rectangular pulse whose worst-case eye is exact at two phases, both first and both second neighbours counted, a ramp through tanh whose integral is exact, each worst pick with unequal values in both orders, the DBI-AC bound on a five-line case worked by hand, the statistical eye against the Gaussian tail with and without an ISI cursor, the wake count's rounding, its worse rate with unequal latencies in both orders and an empty or negative latency that must fail, the budget rows and the budget's margin on known answers. A transfer that folds back is checked at a level a quarter of the way into the fold, where sorting or clipping the held values would give another answer, and through a worst case whose held 0 sits there. tests/test_model_files.py reads a good pulse record back and fails on missing, truncated, cut, garbled, unsorted and mislabelled files, reads a record whose end lies 0.49 mV from its start and fails on one at 0.51 mV (both signs), reads a folded transfer file back as written, and fails on a transfer file with unsorted inputs, too few levels, a cut list or a word among the numbers. tests/test_model_bench.py checks the bench's settling, delay pairing, decision readout and port wiring. Its window pick runs on a synthetic win_b with windows 1.3 UI and 2.6 UI after the changes of dq, and with a window a cycle before the first change, and takes the first window after each change. A change inside a window or across its opening edge, a window missing in the middle or at the end, dq still settling when a window opens, and a step of 2.5 mV about the average inside a window each fail, while a step of 1.5 mV passes. A waveform cut short and a change before the run fail too. The tests also hold the phase driver equal to the divider's p0 buffer and the three other paths' window_gen wired as in read_slice.sp. tests/test_wake.py runs the bench's idle exit in Icarus on rtl/ and on a copy with one more read stage in rx_fifo (a deliberate test bug in tests/cases/), and expects both rates' latencies and wake_words one word higher. It also reads each rate's figure by name from a record written by hand, and fails on a stand-in that passes at no code, a folder without SystemVerilog, logic that does not build, a record without a rate's figure, a missing record and a failed case.
