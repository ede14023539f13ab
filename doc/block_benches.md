# Clocking, slicer, demux and write driver benches

Each of these benches drives its blocks the way the lane does and loads them with their next stage. The divider and four window_gen instances run from complementary 6.4 GHz clocks with 20 ps edges behind 500 ohm, so the clock at the divider input has ideal duty (the delay line's duty error is measured on its own bench). The slicer decides on the held outputs of the integrator, fed from bias_gen and vref_gen, with win_b, sclk and dump from window_gen. The retimer and demux run from the divider, with slicer outputs placed 1.2 to 1.8 UI after their phases. The write driver is measured at DC and at 1 GHz with static inputs. Every bench except the write driver's starts from supplies ramped from 0 V, because operating points failed or crawled at slow process and 0 °C.

| bench | blocks | drive | load |
|---|---|---|---|
| benches/clocking.py | divider, window_gen | ck and ckb behind 500 ohm, rst behind 300 ohm | phases 4 fF wire and 2.5 fF of gates, win_b 2 fF, sclk 3 fF, dump 2 fF |
| benches/window_mismatch.py | divider, four window_gen, integrator and slicer paths, bias_gen, vref_gen | as benches/clocking.py, dq 100 mV above vref from 40 ohm | phases 4 fF wire and 2.5 fF of gates, the blocks' own inputs, wires of read_slice.sp |
| benches/slicer.py | slicer on integrator, bias_gen, vref_gen, window_gen | dq from 40 ohm, phases behind 500 ohm | q 2 fF wire and 0.2 fF retimer input, qb 0.15 fF |
| benches/demux.py | retimer, demux, divider | ck, ckb, rst and d0 to d3 through kit inverters | rx 2.5 fF, ck_rd2 and ck_rd4 5 fF |
| benches/tx_driver.py | tx_driver | pad through 100 ohm, inputs through 1 kohm | none |
| benches/integrator.py | bias_gen, vref_gen, window_gen, integrator, slicer | phases from PWL sources through a copy of the divider's output buffer (readslice.spice.phase_driver), lck through two kit inverters, dq from 40 ohm | phases 4 fF wire, 2.5 fF of gates and the three other paths' window_gen, held outputs on the slicer |
| benches/blocks.py, transfer run | bias_gen, vref_gen, window_gen, integrator, slicer | phases and lck through copies of the divider's output buffer, dq from 40 ohm | as benches/integrator.py, lck 4 fF wire |

## Window width

Path k integrates while the integrator's win node is high, which is win_b low through the integrator's inverter. win_b is one NAND2 of p(k-1) and pk in window_gen. The window opens when pk rises, through the NAND2's pull-down stack and the inverter's pull-up, and closes when p(k-1) falls, through the NAND2's pull-up and the inverter's pull-down. Its width is one UI plus the divider's complement skew (p(k-1) falling less p(k+1) rising) plus the difference between the two edge paths. Each edge falls where the phase crosses the NAND2's switching level, so the ratio of its pull-up to its pull-down sets the width, and the phase's edge time sets how far a shift of that level moves the edge. The divider drives each phase through a buffer of two inverters (7 p and 6 n fins on the latch node, 28 p and 24 n fins on the phase), and the phases take 17.8 ps to rise from 20 to 80 % at ss with every wire load doubled (benches/clocking.py), against 65 ps with the single 7 p and 6 n inverter before. benches/clocking.py measures win_b, loaded by 2 fF, while benches/window_mismatch.py and the lane measure the window over which the integrator integrates. That is the time its steering switches conduct, on the integrator's win node from the level where they take half of the pair's current on win's rise to the level where they give it up on its fall (doc/lane.md, Integrating window). The switches are lvt NMOS whose source is the output, so these levels sit near a threshold above the outputs: about 0.40 and 0.60 vdd at ss, 0.34 to 0.36 and 0.39 to 0.44 vdd at tt and 0.27 to 0.30 and 0.23 to 0.31 vdd at ff on the window bench. At tt and ff the switches therefore conduct 1.3 to 2.1 ps longer than win is above vdd/2. The settled figures leave out the first two windows of each path after release.

## Window edges

benches/window_mismatch.py (`make window_mismatch`) runs 16 seeds at ss with every wire load doubled. Each seed draws delvtrand with σ = 30 mV/√(fins × fingers) on every device of the four window_gen copies and on the integrators' nwindowp, nwindown, nholdp and nholdn together. The integrator's core with its steering switches, the divider, bias_gen and the slicers stay undrawn, so the phases are common to the four paths. The window is the integrating window of Window width, measured as the lane measures it with the levels taken from each deck's own windows, and win's high time at vdd/2 (the bench's figure before) and win_b's low time are printed beside it. The nominal deck has no draws.

| window at ss, wire = 2 (`make window_mismatch`, schematic) | path 0 | path 1 | path 2 | path 3 | all paths |
|---|---|---|---|---|---|
| nominal integrating window less one UI (ps) | -0.10 | -0.10 | -0.10 | -0.10 | -0.10 |
| σ of the integrating window over 16 draws (ps) | 0.47 | 0.69 | 0.73 | 0.54 | 0.62 (pooled) |
| nominal magnitude plus 3 σ (ps) | 1.51 | 2.18 | 2.30 | 1.71 | 2.30 (worst path) |
| nominal win at vdd/2 less one UI (ps) | -0.36 | -0.36 | -0.36 | -0.36 | -0.36 |
| σ of win at vdd/2 (ps) | 0.48 | 0.70 | 0.76 | 0.55 | 0.63 (pooled) |
| σ of win_b's low time (ps) | 0.44 | 0.53 | 0.56 | 0.38 | 0.48 (pooled) |
| σ of win at vdd/2 with the single-inverter phases before (ps) | 1.15 | 1.52 | 1.71 | 1.21 | 1.42 (pooled) |

The run took 14.1 CPU minutes, and the steering switches' levels in its nominal deck were 0.40 and 0.60 vdd. The per-device shares were not rerun with the buffered phases. With the single-inverter phases the largest were nwindow_k_down (0.85 ps) and nwindow_m_up (0.77 ps), the two devices whose switching level meets the phase edges. The draw run is at ss alone, and its σ stands for the other corners in the check below.

The architecture's check is the worst settled window error plus three σ, within 3 ps of one UI at every corner with every wire load doubled. It is not met once the window is the integrating one. The window bench's clock has ideal duty, so its figures hold window_gen, the integrator's inverter and switches and the divider under clean clocks, and the lane adds the delay line's clock edges and duty error (doc/lane.md, Integrating window).

| worst settled window less one UI, with 3 σ = 1.85 ps of this draw run | error (ps) | error plus 3 σ (ps) | within 3 ps |
|---|---|---|---|
| window bench, integrating window at tt, ss, ff, wire = 1 and 2 (nominal decks) | +2.60 at ff, wire = 2 | 4.45 | no |
| lane at ss with wire = 2 (benches/lane.py, four bursts, integrating window) | 1.50 | 3.35 | no |
| short lane runs, integrating window (doc/lane.md) | 3.31 at ff, wire = 2 | 5.16 | no |
| lane of `make wire2`, win_b at vdd/2 | 1.35 at ss | 3.20 | no |
| window bench, win at vdd/2, the measure before | +0.57 at ff, wire = 2 | 2.42 | yes, but not the window the integrator integrates over |
| previous revision, single-inverter phases, win at vdd/2 | -1.12 at ss, wire = 2 | 5.36 | no |

| nominal window less one UI (`SIGNOFF_CORNER=C SIGNOFF_WIRE=W python3 benches/window_mismatch.py --draws 0`, schematic) | tt | ss | ff |
|---|---|---|---|
| integrating window, wire = 1 (ps) | +1.81 | -0.03 | +2.51 |
| integrating window, wire = 2 (ps) | +1.64 | -0.10 | +2.60 |
| switches' levels rising and falling, wire = 1 (vdd) | 0.336, 0.389 | 0.392, 0.594 | 0.302, 0.233 |
| switches' levels rising and falling, wire = 2 (vdd) | 0.363, 0.439 | 0.399, 0.602 | 0.274, 0.310 |
| win at vdd/2, wire = 1 (ps) | +0.23 | -0.40 | +0.43 |
| win at vdd/2, wire = 2 (ps) | +0.34 | -0.36 | +0.57 |
| win at vdd/2, wire = 1, single-inverter phases before (ps) | +0.23 | +0.77 | -0.14 |
| win at vdd/2, wire = 2, single-inverter phases before (ps) | +0.48 | -1.12 | +0.02 |

The integrating window runs from 0.10 ps short at ss to 2.60 ps long at ff over these six decks, where win at vdd/2 runs from 0.40 ps short to 0.57 ps long. Each deck took 0.7 to 1.0 CPU minutes. Recentring window_gen on it was tried and not kept (doc/failures.md): every change of the NAND2 moves ss about 1.7 times as far as ff, so it cannot take out a spread that grows from ss to ff, and the one that centred ss and ff on this bench (-1.68 and +1.65 ps) left ff 3.13 ps long in the lane and moved the trained code at ss with wire = 2 by one UI. In the same decks sclk rises at least 3.5 ps after win falls (8.8 ps at ss with wire = 2) and dump rises at least 2.4 ps after sclk falls (11.3 ps at ss with wire = 2), both smallest at ff with wire = 1, measured at vdd/2 on the nominal decks' waveforms. sclk's first stage got an 8-fin pk pull-up, from 6, because the faster phases had left dump only 1.3 ps after sclk at ff.

## Strobe path from the idle state

benches/delay.py counts lost strobe pulses from the idle state. Each run starts from the operating point with the supplies up, en low and the strobe static with rdqs_t low, which is where every load of the line sits after an idle of any length. en rises at 20 ps, the strobe toggles from 200 ps for four periods and then stays static, and the run ends a period after the estimated delay of the last pulse, so a pulse still in flight counts as lost. Before the first pulse no load node of the line may move by more than 1 mV (idle_drift_mv), which shows that the run began at the DC state. The operating point at ss needs an rshunt of 1e12 ohm (under 1 pA a node). The runs take the heaviest code of each unit count, 31, 63, ..., 255, where every bit is on. The lighter codes are argued, not run: in every run below the first output pulse narrows steadily as units are added, by 2 to 9 ps a unit, and a lighter code of the same unit count only switches bit loads off. idle_first_pulse_ps is the narrowest first high pulse of cko, which after a lost pulse belongs to the second strobe pulse.

The present delay line (doc/blocks.md, Delay line: one chain of 35 stages with transmission-gate loads, 272 device lines) was run through the whole bench with `signoff sim signoff/read_slice.toml delay --corner C --out build/sim_delay_C_w1`, and with `--at wire=2 --out build/sim_delay_C_w2` for the wire 2 columns (schematic, the bench of this revision). It met every delay row in all six runs. Its loads keep no state, so the first cko pulse from the idle state is as wide as a running one at every code run, and a lighter code of a unit count only switches bit loads off. The bench took 551 to 632 CPU seconds a run beside two other benches on the machine, over its budget of 10 CPU minutes a corner, mostly in the sweep.

| delay line, whole bench | tt | ss | ff | tt, wire 2 | ss, wire 2 | ff, wire 2 |
|---|---|---|---|---|---|---|
| lost_pulses, worst of the eight idle codes | 0 | 0 | 0 | 0 | 0 | 0 |
| narrowest first cko pulse from idle (ps) | 79.0 | 77.6 | 79.0 | 78.7 | 75.5 | 79.0 |
| largest load drift before the first pulse (mV) | 0.00007 | 0.00014 | 0.00014 | 0.00011 | 0.00009 | 0.00014 |
| delay of code 0 (ps) | 327.9 | 458.1 | 251.3 | 349.0 | 495.2 | 263.6 |
| range (ps) | 199.3 | 264.1 | 162.1 | 204.9 | 273.3 | 165.4 |
| largest step (ps) | 1.70 | 2.34 | 1.29 | 1.62 | 2.04 | 1.29 |
| smallest step (ps) | 0.70 | 0.90 | 0.54 | 0.69 | 0.87 | 0.45 |
| largest carry step (ps) | 1.18 | 1.79 | 0.90 | 1.07 | 1.66 | 0.85 |
| monotonic | 1 | 1 | 1 | 1 | 1 | 1 |
| sweep less static delay, worst (ps) | -0.008 | -0.004 | -0.008 | -0.005 | +0.015 | -0.001 |
| duty error of cko and ckob (ps) | +0.95 | +0.88 | +0.88 | +0.66 | +0.73 | +0.87 |
| duty error of ck and ckb (ps) | +0.71 | +0.61 | +0.67 | +0.67 | +0.24 | +0.74 |
| swing of ck and ckb (V) | 0.719 | 0.679 | 0.758 | 0.714 | 0.674 | 0.754 |
| strobe_rx power (mW) | 0.168 | 0.142 | 0.212 | 0.203 | 0.180 | 0.242 |
| strobe_rx and delay_line power (mW) | 1.53 | 1.33 | 1.84 | 1.63 | 1.44 | 1.93 |
| CPU of the bench (s) | 615 | 552 | 627 | 551 | 632 | 561 |

The largest step of every run is the last step into bit 4, code 239 to 240, the only one with unit 7's node 29 loaded just before bit 4's node 30, and at ss it leaves 0.16 ps to the 2.5 ps row. The worst duty error is cko's high time, long by 0.66 to 0.95 ps, except at ss with wire = 2, where it is ckob's. It moves by at most 0.1 ps over codes 0, 128 and 255 (the same runs' static files) and leaves 0.05 ps to the row at tt with wire = 1.

Those runs fed the line from strobe_rx directly. With clock_select between them (doc/calibration.md, Clock select) the bench also runs the select's local clock run and prints the select's own figures. `signoff sim signoff/read_slice.toml delay --corner C --out build/sim_delay_C_final`, with `--at wire=2 --out build/sim_delay_C_w2` for wire = 2 (schematic, commit ac39b65), met every delay row in all six runs except strobe_duty at ss with wire = 2, where cko's duty error is 1.04 ps at code 255 (doc/blocks.md, Delay line). The delay of code 0 grew by 8.8 to 17.0 ps, the largest step and the range moved by at most 0.04 and 0.2 ps, and no pulse was lost from the idle state.

The next table holds `benches/delay.py --static` on strobe_rx and the two-chain delay line that came before, run by hand with SIGNOFF_CORNER and SIGNOFF_WIRE (schematic). The line and strobe_rx were not changed, so their delays, duty error and power are the ones of the sign-off runs before the idle check. The static figures below are codes 0, 31, 32 and 255 alone, and the carry step there is only the first one. The full sweep at ss with wire = 2 (carries of -0.92 to -1.14 ps) was run before this revision and was not rerun.

| delay bench from the idle state | tt | ss | ff | tt, wire 2 | ss, wire 2 | ff, wire 2 |
|---|---|---|---|---|---|---|
| lost_pulses, worst of the eight codes | 0 | 1 | 0 | 0 | 1 | 0 |
| codes that lose the first pulse | none | 159 to 255 | none | none | 159 to 255 | none |
| first output pulse at code 31 and 255 (ps) | 76.4, 52.4 | 74.9, lost | 77.1, 62.1 | 76.0, 50.2 | 73.4, lost | 76.9, 61.5 |
| first output pulse at code 127, the heaviest that passes at ss (ps) | 66.9 | 54.3 | 70.4 | 66.1 | 45.7 | 70.1 |
| largest load drift before the first pulse (mV) | 0.0001 | 0.038 | 0.0018 | 0.0001 | 0.038 | 0.0018 |
| static delay of code 0 (ps) | 197.1 | 277.5 | 151.6 | 214.5 | 308.0 | 161.6 |
| static range, code 255 less code 0 (ps) | 181.2 | 224.6 | 158.8 | 183.7 | 228.0 | 160.4 |
| duty error of cko and ckob (ps) | 0.27 | -0.37 | 0.30 | -0.21 | -0.86 | 0.31 |
| strobe_rx power (mW) | 0.170 | 0.143 | 0.214 | 0.205 | 0.181 | 0.244 |
| CPU of the static and idle runs (s) | 183 | 204 | 199 | 186 | 206 | 197 |

The idle runs add about 80 CPU seconds a corner to the bench (the five static codes alone took about 120 s). The whole bench at tt (`signoff sim signoff/read_slice.toml delay --corner tt --out build/sim_delay_tt_w1`, machine shared with other runs) met every delay row with lost_pulses = 0 and took 626.5 CPU seconds, over the bench's budget of 10 CPU minutes a corner. The other corners' whole runs and the half-rate runs (`--half`) were not run. Half rate is therefore not checked from the idle state yet.

A single-chain line with transmission-gate loads was run through the whole bench and not kept (doc/failures.md, Strobe receiver and delay line). It had 31 stages, four nodes of 43-fin gates for each unit, stage 15 unloaded, bits of 2, 4, 8, 18 and 36 fins on nodes 30 and 31, and an inverter pair at the output, 314 device lines. The table holds `signoff sim signoff/read_slice.toml delay --corner C --out build/sim_delay_C`, with `--at wire=2 --out build/sim_delay_C_w2` for the wire 2 columns (schematic). Its loads keep no state, so no pulse was lost, but its bits were not binary and its sweep failed delay_step and delay_monotonic everywhere. ff with wire = 2 was not run.

| single-chain line, whole bench | tt | ss | ff | tt, wire 2 | ss, wire 2 |
|---|---|---|---|---|---|
| lost_pulses | 0 | 0 | 0 | 0 | 0 |
| narrowest first cko pulse (ps) | 79.1 | 77.1 | 79.1 | 78.8 | 74.4 |
| delay of code 0 (ps) | 308.6 | 431.0 | 237.2 | 328.1 | 465.1 |
| range (ps) | 179.2 | 235.7 | 146.2 | 185.1 | 245.1 |
| largest step (ps) | 4.48 | 5.85 | 3.85 | 3.67 | 4.67 |
| smallest step (ps) | -0.36 | -0.79 | -0.08 | -1.21 | -2.21 |
| duty error of cko and ckob (ps) | 0.96 | 1.50 | 0.94 | 0.87 | 1.62 |
| strobe_rx power (mW) | 0.168 | 0.142 | 0.212 | 0.203 | 0.180 |
| strobe_rx and delay_line power (mW) | 1.45 | 1.25 | 1.74 | 1.55 | 1.35 |
| CPU of the bench (s) | 927 | 777 | 843 | 837 | 859 |

The sweep now takes its schedule from static runs of codes 0, 128 and 255, which the duty and power figures need anyway, and only `--static` adds codes 31 and 32, whose carry the sweep measures itself. With that the whole bench on the two-chain line at tt (`signoff sim signoff/read_slice.toml delay --corner tt --out build/sim_delay_main_tt`, schematic) met every delay row with lost_pulses = 0, step 1.56 ps, range 181.2 ps, duty error 0.27 ps and a first cko pulse of 52.45 ps, and took 691.9 CPU seconds beside three other delay benches of this work. That is still over the bench's 10 CPU minutes, and most of it is the sweep. The other corners of that line were not rerun.

## Results

All figures come from the schematic, each from `SIGNOFF_CORNER=CORNER python3 benches/BENCH.py` at the three locked corners and the five crossed corners of readslice/spice.py. The ss_high_vddq column (ss with vddq at 0.42 V and vdd at 0.665 V, 105 °C) comes from `SIGNOFF_CORNER=ss_high_vddq python3 benches/BENCH.py` on this machine, with the 48-fin integrator pair and the resized bias_gen of doc/integrator.md. The other columns come from earlier revisions of those two blocks, so the slicer's other columns carry the previous integrator. The clocking and demux benches run on vdd alone and repeat their ss figures there, and the write driver's pull-up and pull-down rise to 58.1 and 62.9 ohm with vddq at 0.42 V. Every block's bench works at ss_high_vddq. The slicer's figures depend on the integrator and bias_gen of the same revision.

| clocking (benches/clocking.py) | tt | ss | ff | ss_cold | ff_hot_low | ff_slow_passives | ss_fast_passives |
|---|---|---|---|---|---|---|---|
| worst settled win_b window less one UI (ps) | +0.58 | -0.10 | +0.74 | +0.66 | +0.34 | +0.78 | -0.04 |
| the same with every wire load doubled (ps) | +1.11 | +0.56 | +1.18 | not run | not run | not run | not run |
| complement skew, worst (ps) | +0.32 | -0.27 | +0.48 | +0.55 | +0.03 | +0.62 | -0.39 |
| first window after release less one UI (ps) | -1.7 | -5.5 | +0.8 | -2.9 | -1.9 | +0.8 | -4.9 |
| first_edge_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| the same with every wire load doubled | 1 | 1 | 1 | not run | not run | not run | not run |
| first-edge margin, p0's first rise before the next ckb edge (ps) | 40.7 | 26.0 | 48.8 | 31.3 | 42.3 | 47.2 | 29.1 |
| the same with every wire load doubled (ps) | 36.5 | 18.6 | 46.4 | not run | not run | not run | not run |
| phase rise from 20 to 80 % (ps) | 9.1 | 13.9 | 6.7 | 11.6 | 8.6 | 7.7 | 12.0 |
| the same with every wire load doubled (ps) | 11.3 | 17.8 | 8.0 | not run | not run | not run | not run |
| window skew, win_b's rise to sclk's rise (ps) | 9.3 | 14.9 | 6.3 | 12.7 | 8.2 | 7.4 | 12.5 |
| quadrature error (ps) | 0.001 | 0.002 | 0.001 | 0.002 | 0.001 | 0.001 | 0.001 |
| clock duty error at the divider input (ps) | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 | 0.04 | 0.01 |
| ck to p0 (ps) | 35.4 | 46.6 | 28.4 | 43.3 | 33.7 | 29.8 | 44.2 |
| the same before, single-inverter phases (ps) | 40.7 | 56.9 | 31.1 | 52.5 | 36.8 | 34.9 | 49.7 |
| divider power (mW) | 0.127 | 0.118 | 0.142 | 0.114 | 0.119 | 0.162 | 0.102 |
| the same before, single-inverter phases (mW) | 0.089 | 0.086 | 0.096 | 0.084 | 0.079 | 0.115 | 0.069 |
| window_gen power, one instance (mW) | 0.026 | 0.025 | 0.027 | 0.024 | 0.022 | 0.032 | 0.020 |

| slicer on the integrator (benches/slicer.py) | tt | ss | ff | ss_cold | ff_hot_low | ff_slow_passives | ss_fast_passives | ss_high_vddq |
|---|---|---|---|---|---|---|---|---|
| decision time from 1 mV held (ps) | 39.8 | 58.7 | 29.5 | 52.5 | 39.2 | 31.6 | 54.9 | 58.7 |
| smallest held input decided right (mV) | 0.998 | 0.995 | 0.994 | 0.997 | 0.994 | 0.999 | 0.992 | 0.999 |
| every decision right | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| integrator common mode, highest (mV) | 36 | 36 | 32 | 30 | 40 | 38 | 36 | 36 |
| integrator gain | 0.95 | 0.79 | 0.95 | 0.85 | 0.89 | 1.05 | 0.80 | 0.87 |
| kickback (mV) | 25.3 | 22.8 | 37.9 | 28.1 | 38.2 | 26.7 | 31.6 | 22.5 |
| input capacitance (fF) | 2.39 | 2.60 | 2.18 | 2.59 | 2.17 | 2.72 | 2.06 | 2.60 |
| hold droop of q and qb (mV) | 99 | 104 | 126 | 48 | 193 | 118 | 111 | 104 |
| energy a decision (fJ) | 21.8 | 20.8 | 25.0 | 18.7 | 22.5 | 26.9 | 19.2 | 20.8 |
| CPU time (s) | 169 | 163 | 220 | not measured | not measured | not measured | not measured | 269 |

The slicer was redesigned for offset (doc/integrator.md, Mismatch), and the columns above are from that design with the present bias_gen. The previous slicer decided in 39.7 ps at tt, 58.5 ps at ss, 29.3 ps at ff, 52.0 ps at ss_cold, 37.1 ps at ff_hot_low, 31.8 ps at ff_slow_passives and 53.4 ps at ss_fast_passives, so the new design is 0.1 to 2.1 ps slower. Its q droops 193 mV at ff_hot_low, to 0.47 V, which stays above the retimer's threshold at vdd/2 but leaves it 140 mV of margin. Its energy is about three times the previous 7.2 fJ at tt, its kickback about twice the previous 12.7 mV, and its hold droop about three times the previous 35 mV, because the tail, the pair and the cross-coupled PMOS grew three to seven times and the SR latch's pull-downs grew with them.

| retimer and demux (benches/demux.py) | tt | ss | ff | ss_cold | ff_hot_low | ff_slow_passives | ss_fast_passives | ss_high_vddq |
|---|---|---|---|---|---|---|---|---|
| bit errors of 128 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ck_rd4 errors of 16 words | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| launch after p0 first rises (UI) | 11.73 | 12.04 | 11.51 | 12.02 | 11.62 | 11.61 | 11.90 | 12.07 |
| setup to the capture edge (ps) | 289 | 276 | 296 | 279 | 294 | 293 | 285 | 278 |
| hold from the capture edge (ps) | 329 | 338 | 324 | 335 | 326 | 326 | 332 | 335 |
| power (uW) | 34.7 | 34.7 | 35.2 | 33.8 | 29.4 | 44.1 | 27.4 | 34.7 |
| CPU time (s) | 96 | 202 | 100 | 95 | 101 | 100 | 94 | 149 |

| write driver (benches/tx_driver.py) | tt | ss | ff | ss_cold | ff_hot_low | ff_slow_passives | ss_fast_passives | ss_high_vddq |
|---|---|---|---|---|---|---|---|---|
| pad capacitance, oe low (fF) | 20.5 | 20.2 | 20.9 | 20.2 | 20.9 | 20.9 | 20.1 | 20.2 |
| pad leakage, oe low (uA) | 0.030 | 0.304 | 0.015 | 0.005 | 0.722 | 0.015 | 0.304 | 0.312 |
| pull-up resistance (ohm) | 40.0 | 55.7 | 30.2 | 49.9 | 35.8 | 30.2 | 55.8 | 58.1 |
| pull-down resistance (ohm) | 40.3 | 55.4 | 29.4 | 53.9 | 33.4 | 29.4 | 55.6 | 62.9 |
| pull-up resistance, segment 0 alone (ohm) | 319.4 | 446.0 | 241.5 | 399.8 | 286.1 | 241.7 | 446.3 | 464.4 |
| pull-down resistance, segment 0 alone (ohm) | 320.7 | 444.3 | 235.2 | 428.8 | 267.7 | 234.5 | 444.3 | 505.7 |
| CPU time (s) | 8 | 6 | 8 | 9 | 8 | 11 | 8 | 8 |

The write driver's columns come from the design with one gating of d and oe for all segments (doc/blocks.md), `SIGNOFF_CORNER=CORNER python3 benches/tx_driver.py` on this machine beside other runs. Capacitance and leakage are the worst of every segment on and every segment off, which gave the same values. The previous design, with a NAND3 and an inverter on each side of each segment, gave the same figures to the last printed digit at tt, ss and ff on the same bench, the one-segment rows included.

The clocking columns come from this revision's divider and window_gen, the doubled-wire rows from the same command with SIGNOFF_WIRE=2, and their CPU time was not measured (about 25 s a corner). The first-edge margin and the phase rise time are read from the same run's waveform file (build/clocking/CORNER/clocking.txt): the margin is the time from p0's first rise after release to the ckb edge that first_edge_ok takes as its deadline, the smallest of the four phases', and the rise time is the mean over p0's settled edges. Before this revision the margin was 1.96 ps at ss with wire = 2 on the same measure, the phases rose in 64.6 ps there, and ck to p0 was 70.6 ps. The buffer's first stage loads each latch node as the single inverter did, and the second drives the phase load about four times faster, so the strobe path's fixed delay falls by 2.7 ps at ff, 5.3 ps at tt and 10.3 ps at ss (18.4 ps at ss with wire = 2), and the training finds the code for it. The divider's power rises by about 40 %, to 0.127 mW at tt, within the 0.2 mW of the architecture's block table. The first window after release is 5.5 ps short at ss, and 6.6 ps with wire = 2, where it was 2.0 and 2.5 ps short. The settled figures and the training never take it. The win_b windows of this bench carry 2 fF of load and leave out the integrator's inverter, so they are not the window that the budget counts (Window edges). window skew is large because win_b passes one stage where sclk passes two, and the integrator's inverter, which the clocking bench leaves out, makes up the second. The demux's ss column comes from this revision (`SIGNOFF_CORNER=ss python3 benches/demux.py`, its CPU time taken beside other runs), and its other columns from the single-inverter phases. That bench still loads each phase with 1.7 fF for the window_gen inputs, which now hold about 90 fins a phase. The slicer and write driver columns below were not rerun with the buffered phases, nor with the previous revision's window_gen except one slicer run at ss, which decided from 1 mV in 56.07 ps with an integrator gain of 0.98, against 58.7 ps and 0.79 in the table. The window now ends before sclk rises, where it ended 19 ps after sclk's rise with the previous window_gen (benches/window_mismatch.sp at ss with wire = 2), so the held value at the decision now holds the whole window. The slicer's decision time from 1 mV at tt is 39.8 ps, 0.7 ps over the architecture's 0.5 UI (39.1 ps). At ss it takes 58.7 ps, over that budget as well (listed in signoff/pending). The slicer's columns come from runs with the final bias_gen, with the bias enabled 0.2 ns after the supplies ramp, as idle exit does.

## Integrator and blocks benches

benches/integrator.py and the blocks bench's transfer run take window_gen's phases through one copy of the divider's output buffer, readslice.spice.phase_driver, and load each phase as the lane does. The blocks bench's own 2-fin and 3-fin inverters had delayed win_b 87.1 ps after the phase sources at ss with every wire load doubled and shortened it to 63.4 ps, which stopped that bench and gave it a transfer gain of 0.91 at ss against the integrator bench's 1.10 (doc/failures.md). With the buffer the blocks bench gives 1.09 at ss, and it runs at ss and ff with every wire load doubled (doc/model.md, Results). The integrator bench prints the CPU time of its two ngspice runs as cpu_seconds: 148 s at ss (`SIGNOFF_CORNER=ss python3 benches/integrator.py`, schematic, alone), with the same gain of 1.102, history of 3.9 mV and margins as before the buffer moved to readslice/spice.py.
