# Offset calibration

## Offset bench

benches/offset.py measures the input-referred offset of integrator plus slicer before and after trim on the schematic, 16 fixed seeds of four paths at each corner, for the rows offset_trimmed (offset.trimmed_max_mv, at most 10 mV) and offset_samples (offset.paths, at least 64). It runs as `signoff sim signoff/read_slice.toml offset --corner C`, its deck is benches/offset.sp and its controller benches/offset_control.v.

### Method

One deck holds one seed: bias_gen, cal_switch and four paths of window_gen, integrator, trim_dac and slicer. Every device of these blocks carries delvtrand drawn with σ = 30 mV/√(fins × fingers) from the seed (11000 to 11015, the same at every corner), by the drawing code of benches/window_mismatch.py. The decks run side by side, OFFSET_JOBS processes at once (4 unless set). The quadrature phases and bias_gen's lck come from PWL sources through copies of the divider's output buffer, with the lane's wire and gate loads. vref is an ideal source at vddq/2, and the offset is measured against it. cal is high throughout, so cal_switch ties the pad, with its 10 fF of wire, to vref. The channel and the write driver are not in the deck. Each path's dq pin is the pad plus its own bench source in series (a B source in 0.5 mV units), so the four paths search and step at once.

A transient has no noise, so every vote of train_seq's majority would give the same decision. The bench therefore takes one decision for each step of train_seq's search: the sign at code 0, code bits 4 to 0 from the top (a bit is kept unless the trim overshot), and train_seq's last look at the next code up, which steps back where that code overshoots. The search runs inside the one transient in the bench's controller, a d_cosim module under Icarus. It reads each path's q 117 ps (1.5 UI) after that path's sclk rises, in the dump UI, and drives each sign and code pin through one kit inverter. After the search the controller finds the dq at which the trimmed path's decision flips, by a successive approximation of the path's own source over ±16 mV: a short staircase whose steps follow the decisions. The bench replays the search on the decisions it reads and fails when any window's pins differ from it.

| windows of each path | code | dq less vref | use |
|---|---|---|---|
| 3 | 0 | 0 | settling after the start, not used |
| 1 | 0 | 0 | sign: the decision at code 0 sets the sign |
| 1 | 0 | +8 mV | gain, held value only |
| 3 | 16 | 0 | bit 4, decided in the third window, because the DAC settles for about 1 ns after code 0 (trim DAC, Settling) |
| 1 each | search | 0 | bits 3 to 0 |
| 1 | next code up | 0 | train_seq's look at the next code up |
| 2 | final | 0 | first staircase step, decided in the second window after the last code change |
| 1 each | final | the staircase | four more staircase steps, which leave a 1 mV interval |

A seed's transient is 19 windows of each path, 6.43 ns. bias_gen starts from its settled levels at the same corner: a settling run of the same deck without draws, with the supplies ramped from 0 V, runs for 6.25 ns in the same bench run, and each seed's deck starts with .ic on pbias, nbias, pcore and degen at its final values. Nothing of it is kept.

The figures of each path:
- After-trim offset: the middle of the 1 mV interval of dq less vref in which the trimmed path's decision flips. dq less vref is the measured window average of the path's dq pin less vref, not the source's set level. A path that never flips inside the ±16 mV staircase is reported at its edge, which fails the row, so a path left at 12 mV fails it. A path beyond the trim range keeps its code at 31 and is reported with its after-trim offset.
- Pre-trim offset: the after-trim offset plus the trim's shift, which is the held value at the final code less the held value at code 0, both at vref, over the gain from the code 0 windows at vref and 8 mV above. This is the integrator's offset from the held values at code 0 plus the slicer's trip, the held value at which the staircase's decisions flip, over the gain. It assumes that the slicer's trip, as a held difference, does not move with the code.
- Bracket: between 0 and the shift from the final code to the other of the last two codes, from their held values at vref. It is printed beside the after-trim offset as a cross-check only, and is open where the decisions of the two codes at vref agree.

offset.trimmed_max_mv is the largest after-trim magnitude over every path of every seed, offset.paths counts the paths measured, and the bench prints each path's row, the σ of the pre-trim offsets, the number of after-trim offsets outside their bracket by more than 0.5 mV, and its CPU.

### Results

Schematic, `signoff sim signoff/read_slice.toml offset --corner C` at eae9469 for tt and ss (two processes) and at 9df8d50 for ff (three processes), wire = 1, 16 seeds of four paths at each corner. 9df8d50 differs from eae9469 only in the operating point's options (1 Tohm from every node to ground in place of noopiter, doc/failures.md), without which two seeds at ff found no operating point. tt rerun at 9df8d50 (three processes) printed the same table, one gain 0.001 apart, in 1742 CPU s.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| paths measured (offset.paths) | 64 | 64 | 64 | at least 64 |
| worst after-trim offset (offset.trimmed_max_mv) | 6.505 mV, seed 11006 path 2 | 7.456 mV, seed 11000 path 2 | 9.475 mV, seed 11006 path 2 | at most 10 mV |
| paths that never flip inside ±16 mV | 0 | 0 | 0 | |
| paths at code 31 | 0 | 0 | 0 | |
| highest code | 11 | 9 | 15 | 31 |
| σ of the pre-trim offsets | 13.43 mV | 13.88 mV | 15.40 mV | 15 mV (architecture's budget) |
| largest pre-trim offset | 31.63 mV | 32.12 mV | 35.68 mV | |
| gain at code 0, lowest to highest | 0.863 to 1.349 | 0.893 to 1.194 | 0.735 to 1.338 | |
| flip intervals, narrowest to widest | 0.84 to 1.15 mV | 0.77 to 1.26 mV | 0.90 to 1.10 mV | 1 mV set |
| after-trim offsets outside their bracket by more than 0.5 mV | 0 | 0 | 1 | |
| open brackets | 12 | 15 | 9 | |
| largest bracket, one code step at the path's final code | 10.20 mV | 9.81 mV | 25.05 mV | |
| pbias's move over the settling run's last 2 ns | -0.042 mV | -0.040 mV | -0.031 mV | |
| CPU of the bench | 1682 s (28.0 minutes) | 1696 s (28.3 minutes) | 1558 s (26.0 minutes) | 12 minutes (run plan) |

Every path's row (pre-trim offset, sign, code, after-trim offset, flip interval, bracket and gain) is in the bench's output. The row offset_trimmed is met at every corner, with 3.5 mV to spare at tt, 2.5 mV at ss and 0.5 mV at ff, and offset_samples with 64 paths.

The worst paths are set by the trim DAC's mismatch at a carry, not by the search. Seed 11006 path 2 is the worst at tt and ff: it ends at code 3, 6.5 mV short of zero at tt and 9.5 mV at ff, because the step from code 3 to code 4 moves it by 10.2 and 11.9 mV against a nominal step of about 3.5 mV. At ss seed 11000 path 2 ends at code 7, 7.5 mV over zero, where code 8 is 9.8 mV further. The largest one-code step at a final code is at ff, seed 11009 path 1: code 15 to 16 moves it by 25 mV. That path's offset of -29.9 mV lands 2.5 mV from zero at code 15, but a path whose offset fell in that step would be left up to 25 mV off. The trim DAC's own estimate of the carry's σ, 1.1 to 1.7 steps (trim DAC, Mismatch), is of this size. The 16 seeds meet the row at every corner, by 0.5 mV at ff, and do not show that the DAC holds it for every path of a larger population.

The flip intervals are set to 1 mV but measured on the window averages of dq less vref, which move by up to about 0.15 mV from the set levels where another path's source steps on the shared pad, so the intervals are 0.77 to 1.26 mV wide and each figure lies within 0.63 mV of its flip. At ff one after-trim offset lies outside its bracket by more than 0.5 mV (seed 11011 path 0, 4.49 mV against 0 to 3.93 mV), so a search decision or held value there was still off by about 0.6 mV, from settling or from the slicer's trip moving with the code. Its figure is the staircase's. A bracket is open where the decisions at the last two codes agree at vref. That happened on 9 to 15 paths a corner, whose after-trim offsets are at most 1.55 mV, where the search's decision at one of the two codes and the staircase's first decision at the final code disagree by about the size of those effects. The pre-trim σ of 13.4, 13.9 and 15.4 mV at tt, ss and ff is above the 11.7 mV of the 200-draw run at tt (doc/integrator.md, Mismatch), which had no trim DAC, window_gen or cal_switch drawn, and 64 paths give σ only to about ±9 %. At ff it is at the architecture's 15 mV budget. The held values at code 0 still move by up to 0.55 mV between the last settling window and the sign window on path 2, whose window is open while the phases rest before the first cycle, so its gain can be a few per cent off and its pre-trim offset about 1 mV.

### Time step

`make offset_step` runs seed 11000 at tt with a 2 ps and a 1 ps maximum step side by side. At 52415ae, which had two settling windows and decided the staircase's first step in one window, both runs took the same sign and code on every path, the after-trim offsets moved by at most 0.0007 mV and the pre-trim offsets by at most 0.011 mV. The largest move of a step window's held value was 0.104 mV, on path 2's top bit at code 16 with 40 mV held, far from its trip; every other held value moved by at most 0.075 mV. The bench keeps the 2 ps step. The deck's circuit and step are unchanged since, apart from the operating point's options at 9df8d50, and the check was not rerun.

### CPU

The bench took 28.0 CPU minutes at tt and 28.3 at ss (26.0 at ff, three processes), against the run plan's 12 a corner and design review R4's 10. The settling run takes 85 to 88 s of it, and each seed about 100 s for its 6.43 ns, about 15.6 CPU s a simulated ns for the deck's 540 device lines (bias_gen 75, four trim DACs 120, four slicers 100, four integrators 96, four window_gens 80, phase, lck and pin drivers 68, cal_switch 1) with 2 ps steps. Twelve minutes would need about 40 s a seed, a 2.6 ns transient at this cost. The transient is set by the search itself: 19 windows of each path, of which three settle the start, two wait for the DAC after code 0 and one before the staircase. The parts that could go are the settling windows (with a cleaner rest state of the phases), the top bit's wait (with a DAC that settles faster after code 0), and the window_gen copies (driving win_b, sclk and dump from kit inverters instead, about 50 device lines). None of these was tried.

### Not done

- ss was not rerun at 9df8d50, and no corner was run with every wire load doubled or at the crossed corners.
- vref is ideal, and the pad carries only its wire and cal_switch: vref_gen, the channel, the pad's ESD and the disabled write driver are not in the deck.
- train_seq's votes are not in the transient: one decision serves each step, and train_seq's own search with its votes is left to the logic bench on the model.
- The pre-trim offset assumes that the slicer's trip as a held difference does not move with the code, and the bracket is only a cross-check.
- The bench's CPU is over the run plan's budget (above), listed in signoff/pending.
