# Clocking, slicer, demux and write driver benches

Each of these benches drives its blocks the way the lane does and loads them with their next stage. The divider and four window_gen instances run from complementary 6.4 GHz clocks with 20 ps edges behind 500 ohm, so the clock at the divider input has ideal duty (the delay line's duty error is measured on its own bench). The slicer decides on the held outputs of the integrator, fed from bias_gen and vref_gen, with win_b, sclk and dump from window_gen. The retimer and demux run from the divider, with slicer outputs placed 1.2 to 1.8 UI after their phases. The write driver is measured at DC and at 1 GHz with static inputs. Every bench except the write driver's starts from supplies ramped from 0 V, because operating points failed or crawled at slow process and 0 °C.

| bench | blocks | drive | load |
|---|---|---|---|
| benches/clocking.py | divider, window_gen | ck and ckb behind 500 ohm, rst behind 300 ohm | phases 4 fF wire and 2.5 fF of gates, win_b 2 fF, sclk 3 fF, dump 2 fF |
| benches/slicer.py | slicer on integrator, bias_gen, vref_gen, window_gen | dq from 40 ohm, phases behind 500 ohm | q 2 fF wire and 0.2 fF retimer input, qb 0.15 fF |
| benches/demux.py | retimer, demux, divider | ck, ckb, rst and d0 to d3 through kit inverters | rx 2.5 fF, ck_rd2 and ck_rd4 5 fF |
| benches/tx_driver.py | tx_driver | pad through 100 ohm, inputs through 1 kohm | none |

## Window width

Path k integrates while win_b is low. The window opens when p(k+2) falls (the complement of pk rising) and closes when p(k+1) rises, each edge through two stages of window_gen. Its width is one UI less the divider's complement skew (p(k+2) falling less pk rising) plus the difference between window_gen's two edge paths. The divider's 6-fin latch PMOS holds the complement skew within 0.7 ps, and window_first_b carries as little load as its work allows, so window_gen adds under 1 ps. The settled figures leave out the first two windows of each path after release. The first window of path 0 is up to 7.9 ps short, because p0's first rise after a long reset is late, so no phase or bit may be taken from it.

## Results

All figures come from the schematic, each from `SIGNOFF_CORNER=CORNER python3 benches/BENCH.py` at the three locked corners and the five crossed corners of readslice/spice.py. The ss_high_vddq column (ss with vddq at 0.42 V and vdd at 0.665 V, 105 °C) comes from `SIGNOFF_CORNER=ss_high_vddq python3 benches/BENCH.py` on this machine, with the 48-fin integrator pair and the resized bias_gen of doc/integrator.md. The other columns come from earlier revisions of those two blocks, so the slicer's other columns carry the previous integrator. The clocking and demux benches run on vdd alone and repeat their ss figures there, and the write driver's pull-up and pull-down rise to 58.1 and 62.9 ohm with vddq at 0.42 V. Every block's bench works at ss_high_vddq. The slicer's figures depend on the integrator and bias_gen of the same revision.

| clocking (benches/clocking.py) | tt | ss | ff | ss_cold | ff_hot_low | ff_slow_passives | ss_fast_passives | ss_high_vddq |
|---|---|---|---|---|---|---|---|---|
| worst settled window less one UI (ps) | -0.36 | -1.04 | -0.05 | -0.28 | -0.83 | -0.11 | -1.18 | -1.04 |
| complement skew, worst (ps) | -0.04 | +0.35 | -0.19 | -0.20 | +0.28 | -0.20 | +0.66 | +0.35 |
| first window after release less one UI (ps) | -3.0 | -7.9 | -1.4 | -4.4 | -3.5 | -1.7 | -6.8 | -7.9 |
| window skew (ps) | 0.47 | 1.11 | 0.29 | 0.97 | 0.92 | 0.42 | 0.83 | 1.11 |
| quadrature error (ps) | 0.004 | 0.004 | 0.001 | 0.003 | 0.003 | 0.001 | 0.007 | 0.004 |
| clock duty error at the divider input (ps) | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 | 0.04 | 0.01 | 0.02 |
| ck to p0 (ps) | 36.2 | 51.0 | 27.2 | 47.7 | 31.9 | 31.0 | 43.5 | 51.0 |
| divider power (mW) | 0.074 | 0.072 | 0.077 | 0.071 | 0.063 | 0.096 | 0.057 | 0.072 |
| CPU time (s) | 15 | 18 | 17 | 19 | 17 | 17 | 16 | 29 |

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

Every settled window lies within 1.2 ps of one UI (78.125 ps), inside the 3 ps that the architecture budgets. The slicer's decision time from 1 mV at tt is 39.8 ps, 0.7 ps over the architecture's 0.5 UI (39.1 ps). At ss it takes 58.7 ps, over that budget as well (listed in signoff/pending). The slicer's columns come from runs with the final bias_gen, with the bias enabled 0.2 ns after the supplies ramp, as idle exit does.
