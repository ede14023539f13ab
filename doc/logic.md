# Read slice logic

The logic (rtl/) takes the demux's 8-bit words, makes 16-bit words, brings them to the controller's 800 MHz word clock and checks them against PRBS7. It also trains the lane: it sets the four paths' offset trims, centres the strobe delay code and finds the word rotation, and it keeps every code through idle. It is synthesisable SystemVerilog. The 16:8 write stage (tx_ser) is not built yet.

```
 rx_data[7:0], ck_rd2, ck_rd4                    word clock (800 MHz)
 ──► rx_deser ──► rx_fifo ─┬─ rotation ─► aligned word ─► prbs_check ◄─ prbs_gen
     8:16         Gray     │                                  │
                           └─ raw word ─► train_seq ◄─────────┘ ──► slice_regs ◄─► register bus
                                          (votes, sweeps)        codes, status, counts
```

| module | function |
|---|---|
| rx_deser | captures rx_data on the falling edge of ck_rd2 and makes a 16-bit word on each rising edge of ck_rd4, written to the FIFO with the word before it |
| rx_fifo | 4-entry mesochronous FIFO from ck_rd4 to the word clock, Gray pointers through two flip-flops, a valid flag on every word read |
| slice_logic | the two-word barrel shift on the word clock side, from the FIFO's read register to the checker's registers |
| prbs_gen | 16-bit parallel PRBS7 (x^7 + x^6 + 1) from the fixed seed 0x7F, started at the first PRBS word of a burst and stepped on valid words |
| prbs_check | checks valid words that hold both 0s and 1s, against the generator or, during delay centring, self-synchronising |
| train_seq | idle and wake control, offset calibration, delay centring, rotation search, time-outs and failure flags |
| slice_regs | register block |
| slice_logic | top level |

## Words and rotation

rx0 is the earliest bit, and the word launched while ck_rd4 is high is the even one, so the 16-bit word is {odd word, even word} with rx0 of the even word as bit 0. Path k decides the bits whose index is k mod 4. The first 16-bit word written to the FIFO is the demux's second complete word pair, because the write enable is released through two ck_rd4 flip-flops after the dividers are released.

Path 0's first window takes bit n0 = round(delay / UI) of the burst, where the delay is the strobe path's at the present code. The aligned word at rotation r takes bits 16 − r to 31 − r of {current word, previous word}, so at r = n0 mod 16 each aligned word starts on a 16-bit boundary of what the DRAM sent. The DRAM sends PREAMBLE_WORDS 16-bit words of preamble (parameter of slice_logic, 2) and then PRBS7 from the fixed seed, so the generator starts at the valid word PREAMBLE_WORDS − 1 after each release. A wrong rotation never matches, because the dwell covers more than one PRBS7 period.

Offset calibration votes on the raw word, before the rotation, so each path's votes are its own decisions at any stored rotation (doc/design_review.rst, S1).

## Clock domains

| domain | clock | contents |
|---|---|---|
| capture | ck_rd2, falling edge | two 8-bit capture registers |
| deserialiser | ck_rd4, rising edge | 16-bit word and the word before it, write side of the FIFO |
| word | clock, 800 MHz | read side of the FIFO, rotation, checker, generator, sequencer, registers |

The capture registers are read by ck_rd4 half a ck_rd2 period after the later one is written, with no logic between them, because that half period also holds the skew between the two read clocks' trees. The barrel shift therefore sits on the word clock side, where it has a whole period before the checker's registers, and the rotation needs no crossing. It changes only between dwells, and the dwell's settling words cover a word taken during a change. divider_reset, a word clock register, resets the capture and deserialiser domains asynchronously, and both of their clocks are stopped while it is high. reset_n is asserted asynchronously and released through two word clock flip-flops.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clock | in | 1 | 800 MHz word clock, free-running |
| reset_n | in | 1 | reset, active low |
| reg_write | in | 1 | register write strobe |
| reg_address | in | 5 | register address |
| reg_write_data | in | 16 | register write data |
| reg_read_data | out | 16 | register read data, one word clock after the address |
| rx_data | in | 8 | demux outputs rx0 to rx7 |
| ck_rd2 | in | 1 | demux clock, 1.6 GHz at 12.8 Gb/s |
| ck_rd4 | in | 1 | demux word clock, 800 MHz at 12.8 Gb/s |
| bias_enable | out | 1 | bias_gen enable |
| strobe_enable | out | 1 | strobe_rx enable |
| divider_reset | out | 1 | rst of the divider and the demux |
| cal | out | 1 | cal_switch: high ties the pad to vref |
| local_clock | out | 1 | clock_select (read_slice pin local): high clocks the windows from the local 6.4 GHz clock |
| half | out | 1 | 6.4 Gb/s mode of the delay line and the integrators |
| delay_code | out | 8 | delay line code |
| trim_sign | out | 4 | trim sign of each path, 1 for a negative trim |
| trim_code | out | 20 | trim code of each path, path k in bits 5k to 5k + 4 |
| segment | out | 8 | tx_driver segment code |
| word_checked | out | 1 | a word was checked in the last word clock |
| word_error | out | 1 | that word had a bit error |

## Registers

Registers are 16 bits wide. Unused bits read 0.

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0 | CONTROL | rw | 0x0001 | [0] idle, [1] half (6.4 Gb/s), [2] train (write 1), [3] calibrate (write 1), [4] clear counts (write 1), [5] cal, [6] local clock |
| 1 | STATUS | r | 0 | see below |
| 2 to 5 | TRIM0 to TRIM3 | rw | 0 | [4:0] trim code, [5] sign (1 for a negative trim) |
| 6 | DELAY_FULL | rw | 0 | [7:0] delay code at 12.8 Gb/s |
| 7 | DELAY_HALF | rw | 0 | [7:0] delay code at 6.4 Gb/s |
| 8 | ROTATION_FULL | rw | 0 | [3:0] rotation at 12.8 Gb/s |
| 9 | ROTATION_HALF | rw | 0 | [3:0] rotation at 6.4 Gb/s |
| 10 | SEGMENT | rw | 0x00FF | [7:0] write driver segments |
| 11 | ERROR_COUNT | r | 0 | bit errors in the run state, saturating |
| 12 | CHECKED_WORDS | r | 0 | words checked in the run state, saturating |
| 13 | WAKE_WORDS | r | 0 | [7:0] word clocks from idle exit to the first error-free word, [15] valid |
| 14 | BIAS_WAIT | rw | 4 | [7:0] word clocks from idle exit to the divider release |
| 15 | DWELL_TIMEOUT | rw | 64 | [7:0] word clocks a dwell may take |
| 16 | LOOP_TIMEOUT | rw | 128 | [7:0] word clocks a loop may take, in units of 256 |
| 17 | CAL_WAIT | rw | 64 | [7:0] word clocks from the rise of cal to the first word that calibration votes on |

| STATUS bit | meaning |
|---|---|
| 0 to 3 | path k's offset lies beyond the trim range, or its calibration timed out |
| 4 | a calibration dwell or the calibration loop timed out |
| 5 | delay centring found no passing code or timed out |
| 6 | a delay dwell or the delay loop timed out |
| 7 | no rotation matched |
| 8 | a rotation dwell or the rotation loop timed out |
| 9 | busy |
| 10 | done |
| 11 | pass: done, not busy and bits 0 to 8 clear |
| 12 | run state: the dividers are released and words are checked |

CONTROL's bits 5 and 6 are for bring-up: the cal pin is high while the sequencer calibrates or bit 5 is set, and local_clock while it calibrates or bit 6 is set. Each write of CONTROL sets both bits, so a write that leaves them 0 clears them, and the sequencer never reads them. Bits 2 to 4 read 0. CAL_WAIT's reset value of 64 word clocks is 80 ns, the time in which vref settles within 1 mV of vddq/2 after cal rises.

Training writes TRIM0 to TRIM3 when calibration ends, and the delay code and rotation of the present rate when the rotation search passes. Software may write every code, and idle keeps them all.

## Training sequence

Writing train with idle clear runs the whole sequence. Writing calibrate runs offset calibration alone and then restarts the burst with the stored codes. Calibration and the delay sweep each begin with the dividers held for 4 word clocks and then released. Within a loop the code changes while the dividers run, and a dwell drops its first 8 valid words, which can still carry the previous code, and then counts.

| step | lane | measurement | result | ends by time-out |
|---|---|---|---|---|
| offset sign | cal = 1, local_clock = 1, trims 0 | 8 words from CAL_WAIT after cal rises, 32 votes a path, majority | sign = majority (1 for a positive offset) | DWELL_TIMEOUT, LOOP_TIMEOUT |
| offset code bits 4 to 0 | trial code with the tested bit set | same | bit kept while the decision keeps its first sign | same |
| second look | code + 1 | same | code + 1 if the decision still keeps its sign | same |
| delay sweep, codes 0 to 255 | cal = 0, local_clock = 0, strobe | 8 checked words, self-synchronising | pass if none has an error | DWELL_TIMEOUT for each code, LOOP_TIMEOUT |
| delay centre | | lowest run of passing codes at most 4 codes shorter than the widest | delay code = first + (length − 1) / 2 | |
| rotation search, 0 to 15 | centre code | 8 checked words against the generator | first rotation with no error | DWELL_TIMEOUT for each rotation, LOOP_TIMEOUT |

Calibration runs while the bus is idle, so the DRAM sends no strobe. At a request the sequencer raises divider_reset, and one word clock later cal and local_clock rise together: cal_switch ties the pad to vref and clock_select feeds the windows from the controller's local 6.4 GHz clock. Both change only while the dividers are held, so the clock select never switches under a running divider. The dividers are released 4 word clocks later, and calibration votes on no word before CAL_WAIT word clocks (64, 80 ns) from the rise of cal, by which time vref has settled within 1 mV of vddq/2. The first dwell's time-out counts from that point. At the end the sequencer raises divider_reset, and one word clock later cal and local_clock fall together. Without the local clock no window runs, no word comes, and calibration ends with every path flagged by its time-out.

The four paths calibrate at once. A path whose code reaches 31 with its decision still on its first sign lies beyond the trim range, and its flag is set while the others go on. The second look costs one vote and catches a vote that noise turned at a near tie, which would otherwise leave the path more than one step off. An all-0 or all-1 word is never checked, so a stuck pad or a stopped strobe makes every dwell time out, and the loop ends with its failure and time-out flags. A failed delay loop leaves the stored delay code for the rotation search.

Delay centring keeps the widest run of passing codes, but of the runs at most CENTRE_TOLERANCE codes shorter than it (a parameter of train_seq, 4) it takes the lowest. Two runs one UI apart differ by a code or two from the code grid alone, and the lower code costs the least delay-line power and jitter (doc/design_review.rst, V21). Four codes are 3.1 ps at tt and 4.2 ps at ss, so the run taken gives up at most 2 codes of margin a side against the widest. Beside the widest run the sequencer keeps the start of each earlier run that is 1 to 4 codes shorter than the widest and longer than every run before it, in four slots of 8 bits and a valid bit. Only such a run can be the lowest within the tolerance, and as the widest grows one code at a time each kept run moves up one slot until it drops out, so the choice is exact for any order of run lengths and any number of runs. In the word clock after the sweep (DELAY_CENTRE) the sequencer centres on the run in the highest valid slot, or on the widest if no slot is valid. For runs of 55, 59 and 63 codes in that order (three_runs_out_of_order below) it takes the 59, where a single pass that replaces the kept run only by one more than 4 codes wider would take the 63.

| corner | delay code and rotation that training finds | before, widest run and the first of equals |
|---|---|---|
| tt | 105 and 6 | 205 and 7 |
| ss | 84 and 8 | 159 and 9 |
| ff | 143 and 5 | 143 and 5 |

The codes come from `python3 benches/logic.py --train C` for C in tt, ss and ff, the RTL in Icarus around the lane stand-in at the committed lane parameters (model/lane_parameters/), and the earlier codes from the same command on a copy of commit 9a1c032. At tt and ss the lower run is one UI earlier than the one taken before and one code narrower. At ff only one full run lies in the sweep. The lane bench trains with the same logic on its own corner's parameters (benches/lane.py), so its codes follow at its next run, and the lane's figures in README.md and doc/lane.md are still those of the earlier codes.

A training at 12.8 Gb/s took about 3,800 word clocks (4.8 us) and about 7,200 at 6.4 Gb/s before CAL_WAIT was added. CAL_WAIT adds 44 word clocks to each calibration at its reset value: the first vote comes 64 word clocks after cal rises, against 20 on a copy without the wait (tests/cases/rtl_votes_before_cal_wait.patch). With every dwell timing out at the reset time-outs, a training ends after about 18,200 word clocks.

## Idle and wake

Idle turns off bias_enable and strobe_enable and holds divider_reset, and it keeps every code. At idle exit the sequencer waits BIAS_WAIT word clocks, then releases the dividers in the static part of the read preamble and checks words with the stored codes. Stored codes hold only near the temperature and supply of training, because the strobe path's delay follows both and the data path's does not, so after a move of either the slice must be trained again. WAKE_WORDS counts from the word clock edge that writes idle = 0 to the edge that registers the first error-free checked word.

The blocks bench takes the RTL's part of the model's wake count (doc/model.md) from an Icarus run of the idle exit in its own run, never from a typed-in figure. After its block runs and the model at a corner it writes the lane parameters it has just built to wake/lane_parameters.toml in its run folder, and runs tests/logic/wake.py on slice_logic around the lane stand-in through the function `wake` of benches/logic.py (`python3 benches/logic.py --wake CORNER --parameters FILE` runs it alone). The case reads BIAS_WAIT's reset value. It writes through the register bus the delay code and rotation at which the stand-in passes at each rate (the centre of the lowest passing run within 4 codes of the widest and the rotation there, as training stores them) and trims that null four unequal path offsets. It then enters and leaves idle at 12.8 Gb/s and then at 6.4 Gb/s, and counts the word clocks from the edge that writes idle = 0 to the first error-free checked word. It fails unless WAKE_WORDS reads the same count with its valid bit, the delay_code output and the rotation are the stored ones and the trims are kept. It also fails after 1,000 word clocks without an error-free word, or after 20 us of simulated time. A case that fails, a simulation that ends abnormally and a record without either rate's figure each end the blocks bench with an error. The model's wake_words is the worse of the two rates plus the bias settling beyond BIAS_WAIT.

| rate | word clocks, idle exit to the first error-free word (RTL), tt, ss, ff | of which BIAS_WAIT |
|---|---|---|
| 12.8 Gb/s | 14, 14, 14 | 4 |
| 6.4 Gb/s | 19, 19, 19 | 4 |
| model's wake_words, bias settled within BIAS_WAIT | 19, 19, 19 | |
| DRAM's read latency | not part of the count | |

These come from the RTL in Icarus around the lane stand-in inside the blocks bench's runs `signoff sim signoff/read_slice.toml blocks --corner C --out build/sim_blocks_C` at tt, ss and ff, on the lane parameters that the schematic block runs and the model built in the same run. The stored delay codes and rotations in those runs were 205 and 7 at 12.8 Gb/s and 152 and 4 at 6.4 Gb/s at tt, 159 and 9, 42 and 4 at ss, and 143 and 5, 133 and 3 at ff, the centres of the widest runs before centring took the lowest run within 4 codes of the widest. With that rule the stand-in's codes are 105 and 6, 52 and 3 at tt, 84 and 8, 42 and 4 at ss, and 143 and 5, 133 and 3 at ff, and `python3 benches/logic.py --wake C --parameters model/lane_parameters/C.toml` gave the same 14 and 19 word clocks at each corner. Icarus took 1.9, 1.9 and 1.1 CPU seconds of the bench's 229, 269 and 333 (doc/model.md). The logic bench's rate_change case, which trains at the committed tt parameters before each wake, gives the same 14 and 19.

The lane stand-in starts the strobe 4 UI after the release, and the demux launches the first word 11 UI after path 0's first phase. From the release to the deserialiser edge that takes the first PRBS7 word is 79 UI plus the strobe path delay, 6.6 ns at 12.8 Gb/s at tt (code 105), and the FIFO crossing, read and checker add 3 to 4 word clocks. The DRAM's read latency, from the read command to its preamble, is not part of the count: the stand-in's preamble begins at the release, as if the command had gone out that latency earlier, and a read right after idle exit adds the DRAM's latency beside these figures. A bias that settles in more than BIAS_WAIT word clocks adds its excess to the count one for one.

tests/cases/rtl_fifo_extra_stage.patch is a deliberate test bug that adds one register stage to the read side of rx_fifo. tests/test_wake.py applies it to a copy of rtl/, runs the same idle exit as the blocks bench on the copy and on rtl/ at the committed tt parameters, and expects each rate's latency and the model's wake_words one word higher, with the bias settled within BIAS_WAIT and 3 word clocks beyond it. On this tree the copy gave 15 and 20 against 14 and 19, and wake_words 20 against 19. It runs in pytest in about 6 s, with a case whose stand-in passes at no code, which must end with an error.

## Logic bench

`python3 benches/logic.py` builds slice_logic in Icarus through cocotb's Python runner and runs the cases of tests/logic/cases.py in one simulation and the reset test (tests/logic/reset_check.py) in a fresh one. It prints one line a case and the figures `failures`, `cases` and `wake_latency_words`, and from the calibration cases `cal_wait_words`, `cal_to_first_vote_words`, `cal_wait_margin_words` and the offset draws' path count, paths beyond the range and worst residual. `cases` counts the cases that ran, read from the xUnit results of both simulations, so the reset test counts only when it ran. `failures` counts every case that failed and every case of the list that did not run (a skipped case did not run), and a simulation that leaves no results ends the bench with an error. `python3 benches/logic.py --train tt` runs the training case alone at a corner's parameters and prints `delay_code` and `rotation`. `--trace tt` runs the same case with the delay sweep recorded (see below). Its run folder is $SIGNOFF_DIR/logic, or build/logic/tt.

The lane stand-in (tests/logic/lane_standin.py and the driver in tests/logic/harness.py) is a word-level model of the analog lane, read by key from model/lane_parameters/CORNER.toml, one file a corner. The strobe path delay at a code is fixed_delay_ps + code × code_step_ps, and path 0's first window takes bit round(delay / UI). A decision is right while the window phase (delay / UI less that bit) lies within ±eye_width_ui / 2, and otherwise one bit in four is wrong, drawn from a fixed seed. The controller reads only while cal and local_clock are both low, and the DRAM then sends its strobe and data. Otherwise the bus is idle and sends no strobe. The windows run on the local clock while local_clock is high, else on the strobe while it runs, and without windows the driver starts no clock and launches no word. With cal high the pad is tied to vref, and each path decides the sign of its offset plus its trim plus 1 mV rms of seeded noise. With the bus idle and cal low the pad floats at the level the DRAM drove last (low after power-up), half a swing from vref and beyond every trim, so every decision is that level. The trim is sign × code × trim_step_mv, held at trim_range_mv beyond it, so an offset beyond the smaller of 31 × trim_step_mv and trim_range_mv cannot be trimmed. Both keys are read from the lane parameters, which hold the architecture's targets (4 mV and 60 mV) until trim_dac's measured figures replace them. The calibration cases draw each path's offset from a normal distribution with σ = 15 mV, the budget that the offset bench holds the paths within, from fixed seeds (numpy's default_rng). The driver starts ck_rd2 and ck_rd4 after each release as the demux does (doc/blocks.md) and launches one 8-bit word on each rising edge of ck_rd2. The DRAM sends 2 words of 0s and then PRBS7 from the fixed seed. A code change moves the bits at once but not the clock edges, since the logic sees only the bits.

At 6.4 Gb/s the stand-in doubles the UI and the code step, because the delay line's loads double, and keeps the fixed delay. This is an assumption of the stand-in until the delay bench measures the half-rate mode.

| case | what it does | result (tt parameters unless named) |
|---|---|---|
| train_tt, train_ss, train_ff | training with offsets drawn from seeds 1, 2 and 3 | pass, residuals 1.2, 0.3, 1.0, −3.5 mV at tt, 2.8, −3.8, −2.2, −0.6 mV at ss and 2.6, −2.3, 2.3, −0.5 mV at ff, codes 105, 84, 143, rotations 6, 8, 5 as the stand-in expects (ss and ff differ), then 132 words without error |
| offset_beyond_range | seed 4 with path 2 at the largest trim plus 2 steps (68 mV) | pass, path 2 flagged at code 31, the others within one step (−1.8, −2.6, 1.9 mV), delay and rotation trained |
| offset_draws | calibration alone with seeds 101 to 116 at the tt, ss and ff parameters, 192 paths | pass, no path beyond the range, every path within one step, the worst 3.95 mV |
| calibration_idle_bus | calibration alone from the run state, seed 1 | pass, 352 words at vref and none on the idle pad, residuals within one step |
| cal_wait | reads CAL_WAIT, then counts word clocks from the rise of cal to the sequencer's first vote at the reset value and at 100 | pass, CAL_WAIT resets to 64, first vote 64 and 100 word clocks after cal rises, cal and local_clock equal at every word clock and changed only while divider_reset was high |
| bring_up_controls | CONTROL's cal and local clock bits in idle, each alone, both, neither | pass, the pins follow the bits, CONTROL reads 0x0001, 0x0021, 0x0041, 0x0061, 0x0001, the sequencer does not start |
| pad_stuck_low, pad_stuck_high | the pad shorted through calibration and data | pass, every path flagged, delay and rotation failed by time-out, no word checked |
| strobe_stopped | the strobe never starts, calibration on the local clock | pass, paths calibrated, delay and rotation failed by time-out, no word checked |
| all_rotations | fixed delay n UI less 117 codes, n = 0 to 15 | pass, all 16 rotations found, each at the expected centre code |
| two_runs_one_ui_apart | two runs one UI apart cut with closed codes to 80 and 80, 80 and 84, 84 and 80, 80 and 85, 85 and 80 codes | pass, codes 47, 47, 49, 149, 50 and rotations 5, 5, 5, 6, 5: the lower run, and the later only where it is 5 codes wider |
| three_runs_out_of_order | ss parameters, three runs one UI apart cut to 55, 59, 63, then 63, 59, 55, then 59, 63, 55, then 55, 63, 59 codes | pass, codes 112, 39, 37, 114 and rotations 8, 7, 7, 8: the 59, 63, 59 and 63 runs |
| recalibration_rotation | training with the fixed delay set for rotation 5 and seed 5, then calibration alone with seed 6 | pass, residuals −2.6, 0.2, −1.2, 3.8 mV, codes kept, no error after |
| rate_change | trains 12.8 and 6.4 Gb/s, then 12.8, 6.4, 12.8 through idle | pass, codes (105, 6) and (52, 3) kept, wake 14, 19, 14 word clocks, no error after each wake |
| reset_outputs | every output port (from yosys's port list) after reset in idle and for 2,000 word clocks through idle exit and calibration | pass, no X or Z |

The other cases draw their offsets from seed 1. A calibration case expects a path beyond the largest trim to be flagged at code 31 with its offset's sign and every other path unflagged within one trim step and 3 mV (three σ of the noise), and it accepts either for a path within 3 mV of the largest trim, where the noise decides. A residual within the noise of a code's edge lets the votes at that code go either way, so the search may stop one code short of it and leave a little more than one step. The status must show a pass exactly when no path is flagged. None of the drawn paths lies beyond the range, as 60 mV is four σ: the largest is 43.9 mV (seed 108). The search keeps the last code at which the decision holds its first sign, so a residual lies within one step but not always within half a step (−3.5 mV on path 3 at tt, where code 5 would leave 0.5 mV).

Three deliberate test bugs in tests/cases/ check the new pins on copies of rtl/. tests/test_logic.py applies each to a copy, runs the case named below on it through run_cases of benches/logic.py, and runs both cases on rtl/ as well, where they must pass.

| patch | bug | case on the copy | result |
|---|---|---|---|
| rtl_calibration_without_local_clock.patch | the sequencer never raises local_clock | calibration_idle_bus | fails: no window runs, no word at vref or on the idle pad, every path flagged by the calibration time-out |
| rtl_calibration_without_cal.patch | the sequencer's calibration never reaches the cal pin | calibration_idle_bus | fails: the votes see the idle pad, no word at vref, every path flagged at code 31 without a time-out |
| rtl_votes_before_cal_wait.patch | the votes start once the words have settled | cal_wait | fails: the first vote 20 word clocks after cal rises, against CAL_WAIT 64 and 100 |

Every patch of tests/cases/ and the logic and flow faults of tests/faults/ must apply to the present sources without an offset (test_logic_patches_apply_to_the_sources).

The two run cases carve their runs from the stand-in's eye with closed codes, which fail whatever their phase, and the fixed delay opens the eye at code 8 so that both ends of the sweep hold only short runs. Each case checks first that the stand-in gives the runs it asks for, that its own rule agrees with the case's answer and that every run gives its own rotation. On a copy with the previous train_seq (widest run, first of equals), 80 and 84 trained to code 148 and rotation 6, and 55, 59, 63 and 59, 63, 55 to codes 189 and 114, so both cases failed. The whole bench took 170 CPU seconds for its 17 cases in the sign-off command's run (`signoff sim signoff/read_slice.toml logic --out build/sim_logic` on the tree of commit 2ce2f1f), against 128 for 13 cases before the calibration pins and 121 for the 11 cases of commit 9a1c032. That run printed cal_wait_words = 64, cal_to_first_vote_words = 64 and cal_wait_margin_words = 0, which the own row logic_cal_wait holds at 0 or more, and failures = 0. The rotation case needs a fixed delay below zero for rotation 0, which the stand-in accepts as it is only a reference for path 0.

tests/faults/logic_votes_after_rotation.patch is a deliberate test bug that takes the calibration votes from the rotated word. With it, recalibration_rotation, all_rotations, two_runs_one_ui_apart and three_runs_out_of_order fail and `failures` is 4, since the last three train again at a stored rotation that is not a multiple of four (`python3 benches/logic.py` on a copy of commit e9429e2 with the patch applied, offsets drawn from σ = 15 mV. In recalibration_rotation path 1 and path 3 end flagged at code 31 and path 0 and path 2 untrimmed).

## Delay sweep trace

`python3 benches/logic.py --trace CORNER --plot doc/training_trace_CORNER.png` runs the training case at one corner with a monitor on the sequencer (SweepMonitor in tests/logic/harness.py). On each falling word clock edge it reads the sequencer's own signals: the dwell's end (dwell_passed, dwell_failed, dwell_expired, loop_expired) in DELAY_MEASURE, then in DELAY_DECIDE the code under trial, dwell_good and the next values of the run registers. After the last code it reads the widest run and the run to centre on in DELAY_CENTRE, and the centre it chose in the clock after. It writes training_trace_CORNER.csv to the run folder and the case also fails if the trace disagrees with the sequencer.

| column | content |
|---|---|
| code | delay code tried, 0 to 255 |
| dwell | pass, fail or timeout |
| run_start, run_length | the sequencer's run registers after this code (run_start is stale where run_length is 0) |
| chosen | 1 on the code the sequencer set for the rotation search |

tests/logic/sweep_trace.py reads the file back and finds the passing runs, the widest (the first of equals) and the lowest run within 4 codes of the widest from the dwell column alone. The case checks them against the sequencer's run registers, its widest run, the run it centred on and its chosen code, and the chosen code against DELAY_FULL.

| corner | passing codes | passing runs | widest run | centred run | centre | rotation |
|---|---|---|---|---|---|---|
| tt | 233 | 0 to 51, 61 to 150, 160 to 250 | 160 to 250 | 61 to 150 | 105 | 6 |
| ss | 231 | 0 to 42, 52 to 117, 126 to 192, 201 to 255 | 126 to 192 | 52 to 117 | 84 | 8 |

At tt the two full runs are 90 and 91 codes wide, one UI apart, and at ss 66 and 67. The widest is the later one at both corners, and the sequencer centres on the earlier one, 100 codes (78.6 ps) lower at tt and 75 codes (78.3 ps) lower at ss. Either centre puts the window on the same phase of a bit, and the rotation follows the one chosen.

![Delay sweep at tt](training_trace_tt.png)

![Delay sweep at ss](training_trace_ss.png)

The figures come from the RTL in Icarus around the lane stand-in at the model's lane parameters, not from the schematic. They were made by `python3 benches/logic.py --trace tt --plot doc/training_trace_tt.png` and the same with ss. The lane parameters of each corner are generated by the blocks bench from the block runs and the model at that corner (doc/model.md). It writes them to build/lane_parameters/CORNER.toml, `make parameters` runs it at tt, ss and ff and copies the three files to model/lane_parameters/, and the lane bench of the sign-off run fails its row lane_parameters_current when the committed file of its corner differs from the one its own block runs built, so the logic bench cannot train on parameters of older circuits unseen. The sign-off run's rebuilt check of the same files runs before the benches and stays open in signoff/pending. The eye width is the span of window phases over which the model's held eye on the lane's patterns is open, so the failing runs are short.

## Synthesis

`yosys -p "read_slang rtl/*.sv; synth -top slice_logic"` synthesises the top into 3,454 generic cells, 631 of them flip-flops (`make synth` on commit 9653660). CAL_WAIT, the count from the rise of cal and CONTROL's two bring-up bits take 18 of them, and the whole calibration change 149 generic cells against the 3,305 before it. Delay centring's kept runs take 36 flip-flops more than the widest run alone, and the rotation's move to the word clock side (Clock domains) saved 8. The kit's flow mapped it to 4,054 ASAP7 cells before the calibration pins and to 4,219 with them (below).

## Flow

`make flow` takes the logic through the stock OpenROAD flow on the asap7 platform of the machine's OpenROAD-flow-scripts ($FLOW_HOME). flow/run.sh calls the flow's own Makefile with flow/config.mk and a work folder of its own (build/flow for `make flow`), so nothing is written into the sources or into $FLOW_HOME. Synthesis reads the SystemVerilog with slang and maps it on the slow Liberty, and every later repair and report loads the slow and the fast Liberty together.

| setting (flow/config.mk) | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORNER | WC | the flow's default is the fast Liberty |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, $(WC_NLDM_LIB_FILES), $(BC_NLDM_LIB_FILES) | repair at both corners |
| ASAP7_USE_VT | LVT | chosen while the rotation sat in the half ck_rd2 period (below), not rerun on RVT since |
| ABC_CLOCK_PERIOD_IN_PS | 1250 | the word clock, written here so that a slip in the SDC cannot change synthesis |
| CORE_UTILIZATION, PLACE_DENSITY | 50 %, 0.60 | |
| HOLD_SLACK_MARGIN | 20 ps | |
| OR_SEED | 1 | the router's seed, the flow's only one |
| NUM_CORES | 4 (flow/run.sh) | |

The SDC (flow/constraint.sdc) is in ps and fF, the ASAP7 Liberty's units.

| constraint | value | source |
|---|---|---|
| clock (word clock) | 1250 ps | 800 MHz |
| ck_rd2 | 625 ps | 1.6 GHz from the demux |
| ck_rd4 | 1250 ps, rising with ck_rd2's rising edge | the demux's divider |
| derate | early 0.95, late 1.05 | the specification's 5 % |
| rx_data input delay on ck_rd2, max | 36.5 ps | 312.5 ps less the setup of 276 ps to the falling capture edge at ss (benches/demux.py, doc/block_benches.md) |
| rx_data input delay on ck_rd2, min | 11.5 ps | 312.5 ps plus the hold of 324 ps from that edge at ff, less 625 ps |
| register bus and reset_n input delay, register bus, word_checked, word_error and lane control output delay | 250 ps on clock | a fifth of the word clock for the controller's and the lane's side |
| Gray write pointer into the word clock's first flip-flops, max delay | 1250 ps | one ck_rd4 period, so at most one bit is in flight at each word clock edge |
| FIFO entries to the word clock's read register, max delay | 2500 ps | an entry is read two word clocks after the first edge that can take its pointer |
| divider_reset to the ck_rd2 and ck_rd4 registers' asynchronous resets, max delay | 859 ps (11 UI) | both clocks stop while it is high, and the demux's first launch after release came 11.51 UI after p0's first rise at ff (benches/demux.py) |
| the same crossings, min delay | 0 | any arrival is taken by the next edge |

The crossings' delays are data path only (-ignore_clock_latency). rx_data's two numbers are the envelope of ss and ff, so each corner is timed against the tighter of the two. No path is false, and OpenSTA finds no unconstrained endpoint.

The flow bench (benches/flow.py, row flow_* of signoff/read_slice.toml) runs flow/run.sh in its run folder. After synthesis it times the synthesised netlist at the slow corner with ideal clocks and no wires, and it stops the run there, before floorplan, when the worst setup slack of the data checks lies below −500 ps: it then prints that stage's setup and hold slack, says that they come from the synthesised netlist, and exits 0. The clean design's slack there was +29.5 ps at eb1813c and is +3.44 ps on the present RTL, and from there to the routed layout the worst setup slack moved by 17 ps (eb1813c) and 54 ps (present RTL) on LVT and by about 1 ps on RVT (−89 to −90 ps), so the gate stops only a constraint or netlist that no repair can save. On the routed design the bench reads the detailed router's DRC markers that 6_final.odb keeps (category DRC), runs check_antennas and counts signal nets without wires (flow/checks.tcl). It then runs OpenSTA (openroad) on 6_final.odb with the flow's extracted parasitics (6_final.spef) and flow/constraint.sdc, one process with the slow Liberty and one with the fast, clocks propagated through the built tree (flow/timing.tcl). At the slow corner it also prints OpenSTA's count of unconstrained endpoints and reads the late derate back: the worst word clock register path's arrival with the SDC's derate against the same path after unset_timing_derate.

| routed logic (`signoff sim signoff/read_slice.toml flow --out build/sim_flow` on the RTL of commit 0f4da5f, routed layout with the flow's extracted parasitics) | value | limit |
|---|---|---|
| violations: router DRC markers, antenna nets, unrouted nets | 0 (0, 0, 0) | at most 0 |
| setup slack at the slow corner | 57.18 ps | at least 0 |
| hold slack at the slow corner | 42.14 ps | at least 0 |
| setup slack at the fast corner | 265.36 ps | at least 0 |
| hold slack at the fast corner | 22.40 ps | at least 0 |
| unconstrained endpoints at the slow corner | 0 | at most 0 (own row flow_unconstrained) |
| late derate as applied | 5.00 % | at least 5 % (own row flow_derate) |
| synthesis stage's worst data setup slack at the slow corner | 3.44 ps | above −500 ps (the gate) |
| die, core | 1,253 um², 1,106 um² | |
| standard cell area with taps, utilisation | 598 um², 54 % | |
| cells after routing | 4,807: 613 flip-flops, 2,609 other logic cells, 527 inverters, 160 repair buffers, 103 clock buffers and inverters, 487 tie cells, 308 tap cells; and 6,022 fill cells | |
| cells after synthesis | 4,054, 558 um² | |
| CPU and wall time of the bench | 44.2 CPU minutes, 21.4 minutes on 4 cores, beside two other flows | run plan: 10 CPU minutes |

The table above is the RTL before the calibration pins. `NUM_CORES=2 make flow` on the RTL and SDC of commit abf9d50 (cal and local_clock, CAL_WAIT, the bring-up bits, local_clock's output delay) routed the logic in 32.2 minutes of wall time on 2 cores beside other runs, and about 48 CPU minutes by the flow's step logs. The figures below were read from its build/flow with the flow bench's own routing checks and OpenSTA timing (flow/checks.tcl and flow/timing.tcl through the functions of benches/flow.py), not from a `signoff sim` run.

| routed logic, `make flow` on abf9d50 | value |
|---|---|
| violations: router DRC markers, antenna nets, unrouted nets | 0 (0, 0, 0) |
| setup slack at the slow corner | 53.04 ps (registers.half through the checker into error_bits) |
| hold slack at the slow corner | 40.55 ps (the capture registers' late_half into early_half) |
| setup slack at the fast corner | 267.60 ps |
| hold slack at the fast corner | 22.48 ps (the deserialiser's release_sync into word_write) |
| unconstrained endpoints at the slow corner, late derate as applied | 0, 5.00 % |
| cells after synthesis | 4,219, 578 um² |
| cells after routing | 4,999: 631 flip-flops, 2,729 other logic cells, 545 inverters, 173 repair buffers, 103 clock buffers and inverters, 505 tie cells, 313 tap cells. And 6,117 fill cells, 619 um² without fill |

The worst setup path at the slow corner was at first the half ck_rd2 period from a falling-edge capture register through the rotation into the aligned word on ck_rd4: 312.5 ps less both clock trees' difference for a flip-flop and eight gates. On RVT cells alone it missed by 73 to 106 ps from synthesis to the routed layout, and repair_timing could not move it (synthesis with a 300 ps target for ABC gave the same netlist). RVT with LVT for threshold swaps left it at −1.2 ps, and LVT throughout at 12.38 ps (at eb1813c) and 19.95 ps (with the centring change). The rotation now sits on the word clock side after the FIFO, so the capture registers feed the ck_rd4 word register with no logic between them, and that path has 205.37 ps of slack. The worst setup path at the slow corner is now the half-rate flag through the rotation and the checker's compare and count into error_bits (57.18 ps) on the word clock. The worst hold paths are the reset synchroniser's release into the sequencer's registers at the slow corner (42.14 ps) and the reset synchroniser's second flip-flop at the fast corner (22.40 ps).

The bench took 37.2 CPU minutes at eb1813c and 44.2 on the present RTL with two other flows beside it, against the run plan's 10, and it is listed in signoff/pending (flow_cpu_budget). The detailed router took 26.3 of them, two full passes of about 9 CPU minutes each and pin access of about 3, and global routing 4.3, of which pin access took about 3. On RVT, a core utilisation of 30 % took 33.7 CPU minutes against 36.8 at 50 %, and one thread instead of four took 39.6 CPU minutes in 39.8 minutes of wall time. No stage that the sign-off reads was skipped. `make flow` on a clean clone of b1f5e25 took 15.4 minutes and 37.1 CPU minutes on 4 cores, left the clone's sources untouched, and OpenSTA on its final odb gave the bench's four slacks to the last printed digit.

Two checks are not in the bench. OpenROAD's standalone re-check of the router's rules (drt::check_drc) on the final odb of the `make flow` run reported 48 markers (38 end-of-line keep-out, 8 metal spacing, 1 corner spacing, 1 end-of-line spacing) where the router's last iteration had none, and 5 on the flow's own gcd example routed here. Markers it gives are not all in the layout: each of three of its metal spacing markers, on nets _0795_, net665 and _3234_, lies inside one rectangle of the same net when the GDS's shapes on that layer are merged (KLayout), such as _0795_'s M2 from 4.279 to 4.343 um by 3.96 to 3.978 um. So the bench counts the router's own markers, and the re-check's were not resolved one by one. The platform's KLayout DRC deck (`klayout -zz -rd in_gds=... -r $FLOW_HOME/platforms/asap7/drc/asap7.lydrc`) took 31.0 CPU minutes on the GDS of the `make flow` run, three times the bench's whole budget, so the bench leaves it out. It reported 110 markers: 93 on metal and vias (33 M1.S.2 and 18 M1.S.6 of M1 spacing, 20 M4.S.5 of M4 parallel run length, 15 V1.S.4 of V1 corner spacing, 2 M4.S.3 and 5 via enclosures on M3, M5 and M6) and 17 on layers inside the cells (LIG, LISD, V0 and gate spacing). None of them was resolved, and they stand in signoff/pending (flow_klayout_drc). On an earlier layout (RVT) the same deck took 29.9 CPU minutes and reported 140 markers of the same rules.

doc/logic_routed.png shows the routed logic's metal layers M2 to M7 (M2 blue, M3 green, M4 red, M5 yellow, M6 purple, M7 cyan, the power rails and stripes among them), drawn from the GDS of the `make flow` run above by `make flow_plot` (flow/plot.py, KLayout's Python from $PYTHON_EXE). It is the routed layout, not an extracted analog view.

![Routed slice_logic](logic_routed.png)

tests/faults/flow_word_clock_in_ns.patch is a deliberate test bug that writes the word clock's period as 1.25 where the SDC is in ps. On a patched copy the bench stopped at the gate with a synthesis-stage setup slack of −995.42 ps at the slow corner, so flow_setup_slow fails, in 35 CPU seconds and 37 seconds of wall time (`signoff sim signoff/read_slice.toml flow` on a clone of dfe69e6 with the patch applied).
