# Clocking, slicer, demux and write driver benches

Each of these benches drives its blocks the way the lane does and loads them with their next stage. The divider and four window_gen instances run from complementary 6.4 GHz clocks with 20 ps edges behind 500 ohm, so the clock at the divider input has ideal duty (the delay line's duty error is measured on its own bench). The slicer decides on the held outputs of the integrator, fed from bias_gen and vref_gen, with win_b, sclk and dump from window_gen. The retimer and demux run from the divider, with slicer outputs placed 1.2 to 1.8 UI after their phases. The write driver is measured at DC and at 1 GHz with static inputs. Every bench except the write driver's starts from supplies ramped from 0 V, because operating points failed or crawled at slow process and 0 °C.

| bench | blocks | drive | load |
|---|---|---|---|
| benches/clocking.py | divider, window_gen | ck and ckb behind 500 ohm, rst behind 300 ohm | phases 4 fF wire and 2.5 fF of gates, win_b 2 fF, sclk 3 fF, dump 2 fF |
| benches/window_mismatch.py | divider, four window_gen, integrator and slicer paths, bias_gen, vref_gen | as benches/clocking.py, dq 100 mV above vref from 40 ohm | phases 4 fF wire and 2.5 fF of gates, the blocks' own inputs, wires of read_slice.sp |
| benches/slicer.py | slicer on integrator, bias_gen, vref_gen, window_gen | dq from 40 ohm, phases behind 500 ohm | q 2 fF wire and 0.2 fF retimer input, qb 0.15 fF |
| benches/demux.py | retimer, demux, divider | ck, ckb, rst and d0 to d3 through kit inverters | rx 2.5 fF, ck_rd2 and ck_rd4 5 fF |
| benches/tx_driver.py | tx_driver | pad through 100 ohm, inputs through 1 kohm | none |

## Window width

Path k integrates while the integrator's win node is high, which is win_b low through the integrator's inverter. win_b is one NAND2 of p(k-1) and pk in window_gen. The window opens when pk rises, through the NAND2's pull-down stack and the inverter's pull-up, and closes when p(k-1) falls, through the NAND2's pull-up and the inverter's pull-down. Its width is one UI plus the divider's complement skew (p(k-1) falling less p(k+1) rising) plus the difference between the two edge paths. At ss with every wire load doubled the phases take 65 ps to rise from 20 to 80 % (benches/window_mismatch.sp), so each edge falls where the phase crosses the NAND2's switching level, and the ratio of its pull-up to its pull-down sets the width. benches/clocking.py measures win_b, loaded by 2 fF, while benches/window_mismatch.py measures win inside the integrator. The settled figures leave out the first two windows of each path after release.

## Window edges

benches/window_mismatch.py (`make window_mismatch`) runs 16 seeds at ss with every wire load doubled. Each seed draws delvtrand with σ = 30 mV/√(fins × fingers) on every device of the four window_gen copies and on the integrators' nwindowp, nwindown, nholdp and nholdn together. The integrator's core, the divider, bias_gen and the slicers stay undrawn, so the phases are common to the four paths. The window is the high time of the integrator's win node at vdd/2. The nominal deck has no draws.

| window at ss, wire = 2 (`make window_mismatch`, schematic) | path 0 | path 1 | path 2 | path 3 | all paths |
|---|---|---|---|---|---|
| nominal window less one UI (ps) | -1.11 | -1.12 | -1.11 | -1.10 | -1.12 |
| σ of the window over 16 draws (ps) | 1.15 | 1.52 | 1.71 | 1.21 | 1.42 (pooled) |
| nominal magnitude plus 3 σ (ps) | 4.55 | 5.69 | 6.22 | 4.75 | 6.22 (worst path) |
| σ of win_b's low time (ps) | 1.16 | 1.39 | 1.49 | 1.07 | 1.29 (pooled) |
| the same before this revision, 1-fin window_gen edges (ps) | 6.61 | 6.72 | 5.56 | 6.76 | 6.43 (pooled) |

The run took 14.6 CPU minutes, one deck of 0.9 CPU minutes a seed. The largest shares, from one σ on one device at a time at the same corner, are nwindow_k_down (0.85 ps) and nwindow_m_up (0.77 ps), the two devices whose switching level meets the slow phase edges, then nwindown (0.36 ps), nwindow_m_down (0.32 ps), nwindowp (0.30 ps) and nwindow_k_up (0.24 ps). The hold drivers move the window by under 0.01 ps.

The architecture's check is the worst settled window error plus three σ, within 3 ps of one UI at every corner with every wire load doubled. It is not met.

| worst settled window less one UI, with 3 σ = 4.25 ps of this draw run | error (ps) | error plus 3 σ (ps) | within 3 ps |
|---|---|---|---|
| this revision, win at ss, wire = 2 (benches/window_mismatch.py) | -1.12 | 5.36 | no |
| this revision, win at tt, ss, ff, wire = 1 and 2 (nominal decks of the same bench) | -1.12 at ss, wire = 2 | 5.36 | no |
| lane before this revision, sign-off run, wire = 1 (README) | 1.08 at tt, 2.10 at ss, 0.72 at ff | 5.33, 6.35 and 4.97 | no |

The nominal windows of this revision on the same bench (`SIGNOFF_CORNER=C SIGNOFF_WIRE=W python3 benches/window_mismatch.py --draws 0`) are -1.12, +0.77, +0.48, +0.23, +0.02 and -0.14 ps at ss with wire = 2, ss, tt with wire = 2, tt, ff with wire = 2 and ff. The lane's own settled windows were not rerun with this revision.

The phases limit it. Their edges at ss with every wire load doubled take 65 ps from 20 to 80 %, so one millivolt of switching level moves an edge by about 0.16 ps, and the window's input devices add to the load that slows them. Window NAND2s of 22 to 29 fins a device with a 20-fin inverter gave a one-σ sum of about 1.03 ps, but left p0's first edge after release 2.4 ps after the next ckb edge at ss with wire = 2 (first_edge_ok = 0). This revision leaves it 1.85 ps before that edge, against 7.2 ps before. With the divider's output inverters three times as strong (21 and 18 fins, a trial copy, not in circuits/), the phases rise in 30 ps and the same one-σ sum falls from 1.30 to 0.77 ps.

## Results

All figures come from the schematic, each from `SIGNOFF_CORNER=CORNER python3 benches/BENCH.py` at the three locked corners and the five crossed corners of readslice/spice.py. The ss_high_vddq column (ss with vddq at 0.42 V and vdd at 0.665 V, 105 °C) comes from `SIGNOFF_CORNER=ss_high_vddq python3 benches/BENCH.py` on this machine, with the 48-fin integrator pair and the resized bias_gen of doc/integrator.md. The other columns come from earlier revisions of those two blocks, so the slicer's other columns carry the previous integrator. The clocking and demux benches run on vdd alone and repeat their ss figures there, and the write driver's pull-up and pull-down rise to 58.1 and 62.9 ohm with vddq at 0.42 V. Every block's bench works at ss_high_vddq. The slicer's figures depend on the integrator and bias_gen of the same revision.

| clocking (benches/clocking.py) | tt | ss | ff | ss_cold | ff_hot_low | ff_slow_passives | ss_fast_passives |
|---|---|---|---|---|---|---|---|
| worst settled win_b window less one UI (ps) | +0.73 | +1.19 | +0.36 | +0.64 | +0.86 | +0.54 | +1.26 |
| the same with every wire load doubled (ps) | +1.71 | +0.58 | +1.01 | not run | not run | not run | not run |
| complement skew, worst (ps) | -0.86 | -0.44 | -1.02 | -0.67 | -0.80 | -0.99 | -0.34 |
| first window after release less one UI (ps) | -0.8 | -2.0 | +0.4 | -1.5 | +0.9 | +0.5 | -1.8 |
| window skew, win_b's rise to sclk's rise (ps) | 9.2 | 13.3 | 7.0 | 12.5 | 8.1 | 7.7 | 11.5 |
| quadrature error (ps) | 0.005 | 0.006 | 0.002 | 0.001 | 0.004 | 0.002 | 0.008 |
| clock duty error at the divider input (ps) | 0.02 | 0.02 | 0.03 | 0.02 | 0.02 | 0.04 | 0.01 |
| ck to p0 (ps) | 40.7 | 56.9 | 31.1 | 52.5 | 36.8 | 34.9 | 49.7 |
| divider power (mW) | 0.089 | 0.086 | 0.096 | 0.084 | 0.079 | 0.115 | 0.069 |
| window_gen power, one instance (mW) | 0.026 | 0.026 | 0.027 | 0.024 | 0.024 | 0.033 | 0.021 |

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
| launch after p0 first rises (UI) | 11.73 | 12.07 | 11.51 | 12.02 | 11.62 | 11.61 | 11.90 | 12.07 |
| setup to the capture edge (ps) | 289 | 278 | 296 | 279 | 294 | 293 | 285 | 278 |
| hold from the capture edge (ps) | 329 | 335 | 324 | 335 | 326 | 326 | 332 | 335 |
| power (uW) | 34.7 | 34.7 | 35.2 | 33.8 | 29.4 | 44.1 | 27.4 | 34.7 |
| CPU time (s) | 96 | 103 | 100 | 95 | 101 | 100 | 94 | 149 |

| write driver (benches/tx_driver.py) | tt | ss | ff | ss_cold | ff_hot_low | ff_slow_passives | ss_fast_passives | ss_high_vddq |
|---|---|---|---|---|---|---|---|---|
| pad capacitance, oe low (fF) | 20.5 | 20.2 | 20.9 | 20.2 | 20.9 | 20.9 | 20.1 | 20.2 |
| pad leakage, oe low (uA) | 0.030 | 0.304 | 0.015 | 0.005 | 0.722 | 0.015 | 0.304 | 0.312 |
| pull-up resistance (ohm) | 40.0 | 55.7 | 30.2 | 49.9 | 35.8 | 30.2 | 55.8 | 58.1 |
| pull-down resistance (ohm) | 40.3 | 55.4 | 29.4 | 53.9 | 33.4 | 29.4 | 55.6 | 62.9 |
| CPU time (s) | 5 | 5 | 7 | 5 | 5 | 5 | 4 | 7 |

The clocking columns come from this revision's window_gen and integrator window drivers, the doubled-wire row from the same command with SIGNOFF_WIRE=2, and their CPU time was not measured (15 to 19 s a corner before). Every settled win_b window lies within 1.8 ps of one UI on that bench, and every first window after release passes first_edge_ok. window skew grew from under 1.2 ps because win_b now passes one stage where sclk passes two, and the integrator's inverter, which the clocking bench leaves out, makes up the second: in benches/window_mismatch.sp at ss with every wire load doubled, sclk rises 6.8 ps after win falls and dump rises 7.4 ps after sclk falls. The slicer, demux and write driver columns below were not rerun with this revision's window_gen, except one slicer run at ss, which decided from 1 mV in 56.07 ps with an integrator gain of 0.98, against 58.7 ps and 0.79 in the table. The window now ends before sclk rises, where it ended 19 ps after sclk's rise with the previous window_gen (benches/window_mismatch.sp at ss with wire = 2), so the held value at the decision now holds the whole window. The slicer's decision time from 1 mV at tt is 39.8 ps, 0.7 ps over the architecture's 0.5 UI (39.1 ps). At ss it takes 58.7 ps, over that budget as well (listed in signoff/pending). The slicer's columns come from runs with the final bias_gen, with the bias enabled 0.2 ns after the supplies ramp, as idle exit does.
