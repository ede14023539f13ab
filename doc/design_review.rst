Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show. A second review
of the plan added cases S1 and S2, the review of the first lane added T1 to T16, and the
review of the trained lane added V1 to V21. The table keeps each failing case, the fix, and
the test or run that covers it now. "Not covered yet" means that no test or run in the project shows
the case at present.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - The pad swings about 190 mV each way, while an undegenerated PMOS pair is fully
       steered near 90 mV. Two patterns with the same window average then hold values
       20 to 33 % apart, and no transfer of the average fits both.
     - high
     - Source-degenerated pair, linear within 10 % to 200 mV at tt. The model passes each
       worst sequence's pad waveform through the measured transfer before integrating.
     - ``benches/integrator.py`` prints the transfer, its smallest slope
       (``integrator_monotonic``) and the mid-window step at every corner. The transfer is
       compressive but monotonic, and the model passes each worst sequence through the
       transfer that ``benches/blocks.py`` measures with the slicer as load.
       ``tests/test_model.py`` integrates a ramp through tanh against its exact integral.
   * - R2
     - The strobe path's fixed delay moves by more than one UI over the corners, so path 0
       takes another bit, and a self-synchronising checker passes every rotation.
     - high
     - The demux dividers are reset with the divider. Training matches a fixed-seed PRBS7
       at all 16 rotations and stores the rotation. The lane compares at its predicted
       rotation with no alignment search.
     - The logic bench trains at the tt, ss and ff lane parameters and checks that the ss
       and ff rotations differ, and finds all 16 rotations. ``benches/lane.py`` compares at
       the rotation that the RTL found on the model at its corner, with no search.
       ``benches/demux.py`` checks the reset release and the word latency.
   * - R3
     - 94 ps over 127 steps with ideal loads that follow cscale puts the ss step near
       2.3 ps, so small unevenness breaks 2.5 ps at a carry.
     - high
     - MOS-gate loads, an 8-bit code with 3 thermometer MSBs, and a 140 ps range target
       at ff.
     - ``benches/delay.py`` sweeps every code at each corner and prints the worst step,
       the worst carry step and the range (bench ``delay`` of the sign-off run). The line
       is monotonic with a worst step of 1.9 ps and a range of at least 133 ps at every
       corner.
   * - R4
     - A mismatch bench that searches 16 seeds one decision at a time takes about
       29 minutes a corner.
     - high
     - All seeds and paths side by side, each trim search in one transient, ``minutes`` on
       every bench, and the lane's CPU time per bit measured before the run plan is fixed.
     - The lane prints ``cpu_seconds_per_bit`` and the README gives it with the whole run's
       time. The offset bench (``benches/offset.py``) runs the 16 seeds side by side, each
       search inside one transient, and took 26.0 to 28.3 CPU minutes a corner in
       ``signoff sim`` runs, over its 12 (signoff/pending offset_cpu_budget).
   * - R5
     - With ideal R and C at 20 %, gm T/C spans 1.39 to 3.13, and at ff the on-side output
       leaves saturation.
     - medium
     - Gain between 1.3 and 3, bias tracking C/T, saturation checked at ff with dq at 0 V.
     - ``benches/integrator.py`` prints ``onside_margin_mv`` with dq at 0 V for a whole
       window at every corner and crossing, held by row ``integrator_headroom``. The gain
       range was replaced (S2).
   * - R6
     - At 6.4 Gb/s the FIFO empties and returns stale words, and one delay code cannot
       serve both rates.
     - medium
     - Valid flags through the FIFO, checker and generator, and codes stored for each rate.
     - Logic bench case ``rate_change``: 12.8, 6.4 and 12.8 Gb/s through idle on stored
       codes, counting the wake words each time.
   * - R7
     - The checker passes all-zero data, so a stuck pad or a stopped strobe passes.
     - medium
     - Only valid words holding both 0s and 1s are checked, and too few checked words fail
       by time-out.
     - Logic bench cases with the pad stuck low, stuck high and a stopped strobe, each
       expecting time-outs and failure flags.
   * - R8
     - The demux launches rx_data on a ck_rd2 edge that the logic would capture on, with
       5 to 40 ps of untimed margin at ff.
     - medium
     - The logic captures on the opposite ck_rd2 edge, and the demux bench's valid window
       becomes the flow's input delays.
     - ``benches/demux.py`` prints the setup and hold window about the falling ck_rd2 edge
       at tt, ss and ff, and flow/constraint.sdc takes its ss and ff figures as rx_data's
       input delays. The flow bench's slack rows hold at the slow and fast corners on the
       routed logic (doc/logic.md, Flow).
   * - R9
     - The write stage on the word clock cannot feed the 1.6 GHz serialiser loads.
     - medium
     - The 16:8 output stage runs on the write divider's clock with a one-word hand-off.
     - Not covered yet (no write path).
   * - R10
     - A 60 ohm line against the 40 ohm driver overshoots by about 20 %.
     - low
     - The channel is fitted to 40 ohm as well as to 2 dB.
     - ``tests/test_channel.py`` prints the loss at 6.4 GHz and Z0 and checks the pulse
       against an inverse FFT of S21. The fitted line does not ring near 7.5 GHz, because
       its resistance damps the open end (doc/channel.md).
   * - S1
     - Offset calibration run after training takes its votes from words that the stored
       rotation has already shifted, so it steps one path's trim while watching another's
       decisions, and ends near 60 mV off or flags a good path.
     - high
     - The votes must be taken before the barrel shift, or the rotation forced to 0 during
       calibration. The logic case must recalibrate with unequal path offsets at a stored
       rotation that is not a multiple of four.
     - Logic bench case ``recalibration_rotation`` at stored rotation 5 with path offsets
       drawn from σ = 15 mV (seeds 5 and 6), and the planted fault ``logic_votes_after_rotation`` (votes taken after the
       barrel shift), which that case catches in the sign-off run.
   * - S2
     - At ff, dq at 0 V lies 210 mV below vref. A held difference of at least 1.3 times that
       puts the on-side output above the PMOS's saturation limit near its threshold, so gain,
       linearity and saturation cannot all be met at ff.
     - high
     - The case held on the schematic, and the gain range of 1.3 to 3 was dropped. The
       integrator now needs a gain of at least 0.85 at ss read at sclk with the slicer as
       load, a spread within 1.4 to 1 over the corners and crossings, and the on-side
       device saturated with dq at 0 V at every corner, ss binding. A compressive transfer
       keeps the small-signal gain near 1 with the full-steer output under the ceiling
       (doc/integrator.md).
     - ``benches/integrator.py`` prints ``gain`` and ``onside_margin_mv`` at every corner
       and crossed corner: gain 0.938 to 1.199, on-side margin at least 25.5 mV (ss).
   * - T1
     - The first cut's tails sat at about 0.1 V source-drain, so vdd less the source node
       set the current, not pbias.
     - high
     - One common tail of 2 × 64 fins in weak to moderate inversion, a pair whose sources
       stay put against the window, and a bias that follows C/T.
     - ``benches/integrator.py`` prints ``tail_margin_mv``, the worst at vref and
       vref ± 190 mV: 62.1 mV at ss, 56.3 mV at ss_cold.
   * - T2
     - 2-fin devices gave an integrator-plus-slicer offset σ of 35 to 40 mV against a
       ±60 mV trim.
     - high
     - 32-fin input pair, with the slicer's pair and latch grown as well (T15).
     - ``benches/integrator_mismatch.py``, 200 draws at tt outside CI: 12.5 mV σ, 14.0 mV
       with the slicer's share over the lowest gain, recorded in doc/integrator.md. The
       offset bench of the sign-off run (``benches/offset.py``, 16 seeds of four paths at
       each corner) trims every path to within 6.5, 7.5 and 9.5 mV at tt, ss and ff in
       ``signoff sim`` runs, row offset_trimmed. The trim DAC's range is 66.7 to 95.2 mV with
       steps of at most 3.56 mV at tt, ss and ff (rows trim_dac_range and trim_dac_step,
       ``benches/blocks.py``), and its carries under mismatch are open
       (``benches/trim_mismatch.py``, signoff/pending trim_dac_carry).
   * - T3
     - l=30n and l=40n devices simulate with extrapolated parameters and cannot be built.
     - high
     - Every device at l=20n, a long device as a stack.
     - ``tests/test_devices.py`` fails on any device line in circuits/ without l=20n.
   * - T4
     - No device carried junction areas, so junction capacitance was zero.
     - high
     - Areas and perimeters on every device from the rule in doc/blocks.md.
     - ``tests/test_devices.py`` holds every device line to the rule. Every block bench was
       run again at tt, ss and ff, and doc/failures.md notes what moved.
   * - T5
     - At ss with every wire load doubled the strobe receiver swung 0.06 to 0.36 V and the
       lane had no clock.
     - high
     - Matched NAND stages with a predriver and rail-to-rail drivers, cross-coupled at ck
       and ckb.
     - ``benches/delay.py`` at wire = 2 at tt, ss, ff and the four crossings (the static
       codes): ck and ckb swing at least 0.674 V. Recorded in doc/failures.md. The lane at
       wire = 2 (``make wire2``) reads 0 errors at tt, ss and ff.
   * - T6
     - The delay line's half-rate mode did nothing.
     - high
     - Each stage has its own enable pair.
     - Not covered yet. The single-chain line with transmission-gate loads dropped the
       gated half stages, so half does nothing in the line. Half rate is later work, listed
       in signoff/pending with the half-rate row.
   * - T7
     - Phases and codes were taken from the first window after release, which runs late.
     - medium
     - Phases and widths from settled windows, and every window within 3 ps of one UI.
     - ``benches/lane.py`` reads the phase and the four window widths from settled windows,
       fails if the first window gives another bit, and row ``window_width`` holds the
       worst window within 3 ps. The ss duty error was fixed at its cause (row
       ``strobe_duty``). The widths are now those of the integrating window, on the
       integrator's win at its steering switches' levels, and they miss 3 ps at ff
       (3.28 ps in the sign-off run), which stands in signoff/pending.
   * - T8
     - The integrator bench loaded the block with 0.5 fF and read a quarter UI after the
       window, which overstated the gain.
     - medium
     - The bench loads the integrator with the slicer, clocks it with sclk through kit
       inverters and reads the held value at sclk's rise.
     - ``benches/integrator.py``. Read that way the first cut's gain was 0.698 at tt
       against 0.81 printed before.
   * - T9
     - The pad eye width saw only crossings, so a runt bit was invisible.
     - medium
     - The eye is the span of phases where every 1 is above the probed vref and every 0
       below.
     - ``tests/test_measure.py``: a runt-bit case gives a closed eye, a glitch and a moved
       vref move the answer.
   * - T10
     - The tests could not tell whether the aggressors switched, and decisions could be
       dropped silently.
     - medium
     - Source tests on the deck's own PWL points, and decision counts in the lane.
     - ``tests/test_sources.py`` reads n1 and p1 back as PRBS9 and PRBS11 and checks they
       differ from the victim and each other. The lane checks that each path decides each
       compared bit once.
   * - T11
     - At the crossed corners the first cut's gain fell to 0.548, its on-side device left
       saturation, and two benches failed or crawled.
     - medium
     - The integrator requirements hold at the crossings, and benches ramp their supplies.
     - ``make crossed`` runs each block's shortest bench at the four crossings, outside the
       sign-off run, recorded in doc/integrator.md, doc/block_benches.md and
       doc/failures.md. The slicer's decision time there is over the architecture's
       0.5 UI, listed in signoff/pending.
   * - T12
     - A switch between the tail and the sources let the sources drain between windows,
       so the held value depended on the bits before it.
     - high
     - The window steers the drain currents between the outputs and vss; no switch sits in
       the tail. The tail node still follows the lower of dq and vref, and 2 fF from dq
       lifts it with dq.
     - ``benches/integrator.py`` prints ``step_error_pct`` (at most 18.4 %, ss) and
       ``history_mv`` (at most 9.2 mV, ff) at every corner and crossing, and
       ``pattern_eye_mv`` for PRBS7 on the windows.
   * - T13
     - Saturation checked only at ff missed ss, where the on-side ceiling is lowest.
     - high
     - The full-steer output is held under the ceiling at every corner and crossing.
     - ``benches/integrator.py`` prints ``onside_margin_mv`` with dq at 0 V for a whole
       window at the seven corners: at least 25.5 mV (ss).
   * - T14
     - A switched-capacitor bias on the 800 MHz word clock needs about 24 ns to settle.
     - high
     - The switched capacitor runs from the controller's 6.4 GHz clock on the new port lck.
     - ``benches/integrator.py`` prints ``bias_settle_ns`` from enable: 1.80 ns at ss.
       ``make bias_startup`` starts bias_gen with en during and after supply ramps of
       100 ps, 1 ns and 10 ns at every corner and crossed corner: 42 of 42 cases run.
       ``benches/blocks.py`` measures the settling at its corner and adds what lies beyond
       the RTL's 4-word bias wait to ``blocks.wake_words``.
   * - T15
     - Growing only the integrator leaves about 18.5 mV of σ with the slicer's share.
     - medium
     - The slicer's pair must grow with the integrator's, or the trim widen to ±75 mV.
     - ``benches/integrator_mismatch.py``, 200 draws at tt: σ of integrator plus slicer
       12.5 mV, the integrator's own 7.0 mV and the slicer's share 10.9 mV (35.2, 7.0 and
       33.0 mV with the first slicer). ``benches/slicer_offset.py`` gives each device's
       share: the cross-coupled PMOS set it, and they grew from 6 to 40 fins. The offset
       bench's pre-trim σ over 64 paths is 13.4, 13.9 and 15.4 mV at tt, ss and ff, the
       last over the architecture's 15 mV (signoff/pending offset_sigma).
   * - T16
     - Four bursts of 127 bits put each bit on one path only.
     - medium
     - Bursts start at bit 128·b, and the run plan is made from total CPU.
     - ``benches/lane.py`` prints ``uncovered_bit_paths`` and fails on a hole, and prints
       its CPU time. The README gives the whole run's wall time.
   * - V1
     - bias_gen's 1-fin NMOS mirror stacks, 16-fin reference and 2 × 16-fin pbias diode
       moved the tails' current by about 20 % (σ) at ss, and that gain error is common to
       the four paths, so no trim corrects it.
     - high
     - The reference (96 fins), the ratio device (384 fins), the NMOS stacks (8 gates of 8
       or 16 fins) and the pbias diode (the tail's 2 × 64 fins) are sized for mismatch.
       bias_gen's devices are drawn in the 200-draw run.
     - ``make bias_sensitivity`` (``benches/bias_sensitivity.py``) shifts one bias_gen
       device at a time by one σ at ss: 7.15 % of tail current as a root sum of squares
       with the divided lck and two switched capacitors (6.99 % before that change),
       against 20.16 % before the resizing. ``make integrator_mismatch`` draws each group's bias_gen:
       the 50 groups' mean gain spreads by 10.5 % at tt, about 10 % from bias_gen, above
       8 % there (doc/integrator.md). The offset bench draws each seed's bias_gen with its
       four paths (doc/calibration.md, Offset bench).
   * - V2
     - The half-rate bank adds only the ideal part of the output capacitance, so the gain
       at 6.4 Gb/s is about 1.44 times the full-rate gain.
     - high
     - The half-rate bank equals the whole full-rate output capacitance and is built the
       same way.
     - Not covered yet: the halfrate bench is not built, and the bank is unchanged.
   * - V3
     - window_gen's window-open edge came through a 1-fin pull-up: one σ moved a window
       by 2.4 ps at ss, and with every wire load doubled every window was 3.45 ps short.
     - high
     - win_b is one NAND2 of pm1 and pk, and every device of a stage that sets a window
       edge, in window_gen and the integrator's window and hold drivers, has at least 4 fins.
     - ``make window_mismatch`` (``benches/window_mismatch.py``), 16 seeds at ss with every
       wire load doubled: σ of 0.63 ps pooled (0.76 ps on the worst path) against 6.43 ps with
       the 1-fin edges. ``benches/clocking.py`` at every corner, at wire = 1 and 2.
   * - V4
     - vref is vddq/2 and sets the tail node, so vdd at 0.665 V with vddq at 0.42 V left the
       tail 42.5 mV of margin at ss against 50 mV.
     - medium
     - The crossed corner ss_high_vddq joins ``make crossed``. The 48-fin pair sits lower
       on the tail node.
     - ``SIGNOFF_CORNER=ss_high_vddq python3 benches/integrator.py``: 64.1 mV of tail
       margin on the present circuits. The clocking, slicer, demux and write driver
       benches of ``make crossed`` ran there on the circuits before the window and divider
       changes, and each worked (doc/block_benches.md).
   * - V5
     - While the dividers are in reset, path 3's window is open and path 0's dump low, so
       the first window after release integrates on old charge, and bias_gen's phases
       toggle in idle.
     - medium
     - Outputs held dumped during reset, lck gated by en inside bias_gen.
     - In part. lck enters bias_gen through a NAND with en, so its phases stop while en
       is low (circuits/bias_gen.sp, doc/integrator.md). The outputs held dumped during
       reset, the wake run from idle and the idle current are not covered yet
       (signoff/pending, lane_wake_count).
   * - V6
     - The wake count's RTL part is a typed-in constant, so a logic change that doubled
       the latency would still pass wake_words.
     - high
     - The bench that prints wake_words runs the logic's idle exit in Icarus in the same
       run.
     - ``benches/blocks.py`` runs the logic's idle exit in Icarus on the lane parameters
       of its own run at 12.8 and 6.4 Gb/s (``tests/logic/wake.py``) and takes the worse
       into ``blocks.wake_words``: 14 and 19 word clocks at tt, ss and ff.
       ``tests/test_wake.py`` applies a test bug with one more read stage in rx_fifo
       (``tests/cases/rtl_fifo_extra_stage.patch``) to a copy of rtl/ and expects
       wake_words one word higher: 20 against 19.
   * - V7
     - The sign-off logic bench trained on committed lane parameters that nothing checked
       against the circuits.
     - medium
     - The parameters are committed per corner with their generator and checked against
       the ones that the corner's block runs build.
     - ``model/lane_parameters/CORNER.toml`` is written by the blocks bench at each corner
       and regenerated by ``make parameters``. The lane bench compares the committed file of
       its corner with the one its own block runs build (row
       ``lane_parameters_current``). The sign-off run's rebuilt check of the same files runs
       before the benches, so it stays open in ``signoff/pending``.
   * - V8
     - integrator_gain passed at 0.917 at ss on ideal-timed window sources, while the
       benches clocked by window_gen gave 0.82 and 0.79.
     - medium
     - The integrator bench is clocked through window_gen on four driven phases, and the
       row reads the gain at the slicer's decision there.
     - ``benches/integrator.py``, row ``integrator_gain``: 1.102 at ss, lowest 1.064
       over the eight corners. On that bench the previous design gave 0.789 at ss, because
       the integrator's own window closed 13.5 ps after sclk rose.
   * - V9
     - The model's voltage budget at ss ended at 59.6 mV of held eye against 60 mV, and
       nothing said so.
     - medium
     - An own row for the budget's margin, pending until met.
     - Row ``model_budget_margin`` (``blocks.budget_margin_mv``, at least 0 at ss):
       0.80 mV at ss, met. The
       same budget keeps 7.39 mV at tt and 0.09 mV at ff, which the row does not judge.
   * - V10
     - lane.bits and logic.cases were printed from constants, and the lane's window timing
       and decision-to-bit mapping had no known-answer test.
     - medium
     - Counts of what was compared and what ran, and a synthetic known-answer test.
     - ``benches/lane.py`` counts the bits it compared and simulated, and
       ``benches/logic.py`` the cases that ran from both simulations' results.
       ``tests/test_lane_timing.py`` checks the window timing and mapping on a synthetic
       table with unequal windows in both orders, and fails on swapped outputs, swapped
       paths, inverted windows and a UI or phase off by a factor of 2.
   * - V11
     - The capacitor-typo fault's patch claimed a failing eye, while the blocks bench
       stopped on the non-monotonic transfer.
     - medium
     - The model computes its eye on the measured transfer as it is, and the patch says
       what happens.
     - ``model/pulses.py`` keeps a transfer that folds back. The fault
       ``integrator_capacitor_typo`` fails ``model_budget_margin`` in the sign-off run. On a
       patched copy the blocks bench at ss gave -20.7 mV of budget margin and a worst-case
       held eye of 59.2 mV, and the transfer no longer folds back.
   * - V12
     - The pulse detrend removed any end level, an unset PDK_ROOT fell back to a fixed
       path, old wrdata files could be read after a failed run, and one test accepted any
       exception.
     - low
     - A 0.5 mV bound, an error for an unset PDK_ROOT, outputs deleted before each run, the
       TOML error expected.
     - ``tests/test_model_files.py``, ``tests/test_run_deck.py`` and
       ``tests/test_logic.py``.
   * - V13
     - The sign-off run took 194 CPU minutes and 28.4 minutes with four benches and two
       faults still to come.
     - high
     - A CPU budget for each bench, CPU freed before it is spent.
     - The README's run-plan table (``python3 -m readslice.report runplan`` on the
       sign-off run's logs) gives each bench's CPU at each corner. The bench phase took 161
       CPU minutes against 150: the lane's bursts take 2.50 to 2.77 CPU s a simulated bit
       against 1.5 s, after 15 to 21 % was freed (94-line write driver, shorter start-up,
       relative tolerance 5e-3, doc/lane.md), and the delay bench 14.3 to 14.9 CPU minutes
       a corner against 10. Open.
   * - V14
     - An offset bench with train_seq in the transient would take about 3.9 CPU hours a
       corner.
     - high
     - One decision a search step in the bench's own controller, four paths and bias_gen
       of one seed to a deck.
     - ``benches/offset.py``: one decision a search step in its own d_cosim controller,
       four paths, bias_gen and cal_switch of one seed to a deck. Its CPU is in the
       sign-off log, and it is over its budget (signoff/pending offset_cpu_budget).
   * - V15
     - The first strobe pulse after the static preamble dies near code 255 at ss, so the
       divider's start and the stored rotation depend on the code.
     - high
     - Every strobe pulse passes at every code, corner and crossing, an own row at 0.
     - Own row ``strobe_lost_pulses`` holds ``lost_pulses`` of ``benches/delay.py`` at 0,
       counted from the idle state (V18). The line's loads are now transmission gates,
       which keep no charge from one edge to the next, in one chain of 35 stages
       (doc/blocks.md). It loses no pulse at tt, ss and ff with wire = 1 and 2, the
       narrowest first pulse at cko being 75.5 ps at ss with wire = 2 (delay bench,
       schematic, doc/block_benches.md). Crossed corners and half rate are not covered yet.
   * - V16
     - The run plan counted 240 CPU minutes as if the faults ran with the benches.
     - high
     - Two phases budgeted apart.
     - The README's run-plan table gives both phases' wall times from the sign-off run's
       log: 1,234 s for the benches and 145 s for the faults, 23.0 minutes in all, on a
       clean clone of 1374290.
   * - V17
     - An after-trim offset taken as the bracket of the last two codes cannot fail the
       10 mV row.
     - high
     - The dq at which the trimmed path's decision flips, to 1 mV or better.
     - ``benches/offset.py`` finds each trimmed path's flip by a successive approximation of
       its own dq source to 1 mV, prints the bracket of the last two codes beside it, and
       ``tests/test_offset_measure.py`` tests the flip finder on known answers.
   * - V18
     - The lost-pulse check starts after 300 ps of static strobe from 0 V, not from the
       idle state.
     - high
     - The check starts from the idle state at every corner, both rates and wire = 2.
     - ``benches/delay.py`` starts its lost-pulse runs from the operating point with the
       supplies up, en low and the strobe static, checks that no load node drifts by more
       than 1 mV before the first pulse, and counts the pulses lost at cko at the heaviest
       code of each unit count (31, 63, ..., 255), at tt, ss and ff with wire = 1 and 2.
       ``--half`` adds the same runs at 3.2 GHz with half = 1, which were not run, since the
       line's half pin does nothing yet, and the crossed corners were not run.
   * - V19
     - A layout fault that leaves out the derate or an input delay only eases timing, so no
       slack row catches it.
     - medium
     - A slip that fails a row, or rows that read back the constraints.
     - The planted fault flow_word_clock_in_ns (the word clock's period in ns) fails
       flow_setup_slow, and the own rows flow_unconstrained and flow_derate read back
       OpenSTA's unconstrained endpoints and the late derate as applied.
   * - V20
     - A window σ of 1 ps spends the 3 ps budget at three σ on top of the nominal error,
       and the integrator's own 3-fin window and 2-fin hold drivers set edges too.
     - medium
     - The worst settled error plus three σ of window_gen and the integrator's drivers,
       drawn together, within 3 ps at every corner with wire = 2.
     - ``make window_mismatch`` draws window_gen and the integrator's drivers together at
       ss with wire = 2: nominal -0.36 ps and σ 0.63 ps. The worst nominal window of the
       same bench at tt, ss and ff with wire = 1 and 2 (+0.56 ps at ff, wire = 2) plus
       3 σ is 2.46 ps, 2.85 ps with the worst path's σ. The lane's worst settled windows of
       the sign-off run (0.67, 0.49 and 0.73 ps at tt, ss and ff, wire = 1) plus 3 σ come
       to 2.56, 2.38 and 2.62 ps. With every wire load doubled (``make wire2``) the lane's
       windows are 0.99, 1.35 and 1.08 ps long, all four paths alike, and the ss window
       plus 3 σ is 3.24 ps, over the budget (signoff/pending, window_budget_wire2). Open.
   * - V21
     - Two passing runs one UI apart are almost equally wide, so training flips between
       codes 68 and 177 at tt on a trifle.
     - medium
     - Among runs within a few codes of the widest, training takes the lowest code.
     - The logic bench's ``two_runs_one_ui_apart`` trains on two runs one UI apart of 80
       and 80, 80 and 84, 84 and 80, 80 and 85, and 85 and 80 codes and expects the lower
       run's code and rotation except where the later is 5 codes wider, and
       ``three_runs_out_of_order`` trains on three runs of 55, 59 and 63 codes in four
       orders. At tt on the committed parameters training now takes code 105 and
       rotation 6 where it took 205 and 7. A lane run at tt on the new code
       (``signoff sim signoff/read_slice.toml lane --corner tt``) read 0 errors in 512 bits
       with 115.2 mV of held eye and 0.153 pJ/bit, against 0.170 pJ/bit at code 205 in the
       previous sign-off run.
   * - W1
     - Codes trained at ss and 105 °C read with errors at 0 °C, because the strobe path's
       delay follows temperature and supply and the data path's does not.
     - medium
     - None. The datasheet says to train again.
     - Not covered yet.

The gain range of 1.3 to 3 in S2 came from a linear pair whose held value is gm·T/C times
the window average up to ±190 mV. At ff that range puts the on-side output above the
device's saturation limit with dq at 0 V, and the slow corner, where the ceiling is lowest,
was not checked at all. The range is therefore replaced by what the lane needs: enough gain
at ss to hold the held eye 20 % above its limit, read where the slicer decides and with the
slicer as load, a spread within 1.4 to 1, and the on-side ceiling at every corner.
