Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show. A second review
of the plan added cases S1 and S2, and the review of the first lane added T1 to T16. The table keeps each failing case, the fix, and the test
or run that covers it now. "Not covered yet" means that no test or run in the project shows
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
       time. The offset bench is not built yet.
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
       at tt, ss and ff. The flow is not built yet.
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
     - Logic bench case ``recalibration_rotation`` at stored rotation 3 with unequal path
       offsets, and the planted fault ``logic_votes_after_rotation`` (votes taken after the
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
       offset bench in CI is not built yet.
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
       wire = 2 is not run yet.
   * - T6
     - The delay line's half-rate mode did nothing.
     - high
     - Each stage has its own enable pair.
     - Not covered yet. The half-rate sweep is later work, listed in signoff/pending with the
       half-rate row.
   * - T7
     - Phases and codes were taken from the first window after release, which runs late.
     - medium
     - Phases and widths from settled windows, and every window within 3 ps of one UI.
     - ``benches/lane.py`` reads the phase and the four window widths from settled windows,
       fails if the first window gives another bit, and row ``window_width`` holds the
       worst window within 3 ps. The ss duty error was fixed at its cause (row
       ``strobe_duty``).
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
       share: the cross-coupled PMOS set it, and they grew from 6 to 40 fins.
   * - T16
     - Four bursts of 127 bits put each bit on one path only.
     - medium
     - Bursts start at bit 128·b, and the run plan is made from total CPU.
     - ``benches/lane.py`` prints ``uncovered_bit_paths`` and fails on a hole, and prints
       its CPU time. The README gives the whole run's wall time.

The gain range of 1.3 to 3 in S2 came from a linear pair whose held value is gm·T/C times
the window average up to ±190 mV. At ff that range puts the on-side output above the
device's saturation limit with dq at 0 V, and the slow corner, where the ceiling is lowest,
was not checked at all. The range is therefore replaced by what the lane needs: enough gain
at ss to hold the held eye 20 % above its limit, read where the slicer decides and with the
slicer as load, a spread within 1.4 to 1, and the on-side ceiling at every corner.
