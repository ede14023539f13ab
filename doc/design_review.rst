Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show. A second review
of the plan added cases S1 and S2. The table keeps each failing case, the fix, and the test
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
     - ``benches/integrator.py`` prints the DC transfer beside the linear prediction and a
       mid-window step at tt, ss and ff. The first cut is 14.5 % from linear at tt and the
       step is 16 % off, both open (signoff/pending). The model's ramp test is not written
       yet, because the model is not built.
   * - R2
     - The strobe path's fixed delay moves by more than one UI over the corners, so path 0
       takes another bit, and a self-synchronising checker passes every rotation.
     - high
     - The demux dividers are reset with the divider. Training matches a fixed-seed PRBS7
       at all 16 rotations and stores the rotation. The lane compares at its predicted
       rotation with no alignment search.
     - ``benches/lane.py`` predicts the first bit of path 0 from a run of the strobe path
       at the same corner and compares at that one offset. ``benches/demux.py`` checks the
       reset release and the word latency. The logic bench case at ss and ff insertion
       delays is not covered yet (no logic).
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
     - The lane prints ``cpu_seconds_per_bit`` and the README gives it. The offset bench is
       not built yet.
   * - R5
     - With ideal R and C at 20 %, gm T/C spans 1.39 to 3.13, and at ff the on-side output
       leaves saturation.
     - medium
     - Gain between 1.3 and 3, bias tracking C/T, saturation checked at ff with dq at 0 V.
     - ``benches/integrator.py`` prints ``onside_vds_margin_mv`` with dq at 0 V for a whole
       window, and rows ``integrator_gain`` and ``integrator_headroom`` hold it. Open, see S2.
   * - R6
     - At 6.4 Gb/s the FIFO empties and returns stale words, and one delay code cannot
       serve both rates.
     - medium
     - Valid flags through the FIFO, checker and generator, and codes stored for each rate.
     - Not covered yet (no logic).
   * - R7
     - The checker passes all-zero data, so a stuck pad or a stopped strobe passes.
     - medium
     - Only valid words holding both 0s and 1s are checked, and too few checked words fail
       by time-out.
     - Not covered yet (no logic).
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
     - Not covered yet (no logic). Listed in signoff/pending.
   * - S2
     - At ff, dq at 0 V lies 210 mV below vref. A held difference of at least 1.3 times that
       puts the on-side output above the PMOS's saturation limit near |Vtp|, so gain,
       linearity and saturation cannot all be met at ff.
     - high
     - The case held on the schematic. The first-cut integrator runs at a gain of 0.81 at tt
       to keep the on-side device near saturation (-12 mV at tt, -14 mV at ff). The gain
       target of the architecture must be derived from the ff headroom, with the held eye
       checked at ss at the lower gain.
     - ``benches/integrator.py`` at ff, rows ``integrator_gain`` and
       ``integrator_headroom``, both open in signoff/pending.
