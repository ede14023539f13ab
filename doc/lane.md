# Read lane bench

The lane bench (benches/lane.py) carries PRBS7 from the DRAM bench through the interposer into the whole read slice, every block as ASAP7 transistors, and compares the bits that leave the demux with those sent. It is the `lane` bench of the sign-off configuration and runs at every corner.

## Set-up

The DRAM side is readslice/sources.py: 40 ohm drivers with 20 ps edges from 0 V to vddq, PRBS7 on the victim, PRBS9 and PRBS11 from fixed seeds on the first neighbours, and the second neighbours held low, all through the five coupled lines of channel/interposer.sp. The strobe pair comes from two more such drivers through two single lines. The slice (circuits/read_slice.sp) sees the pad with the disabled write driver on it, and the register outputs (delay code, half, enable, segment code) are static levels. rst comes from a kit inverter.

The whole lane's operating point does not converge, so the run starts at 0 V and ramps the supplies in 100 ps, with vref started at its final value. The bias settles while rst holds the dividers. rst falls at 2.0 ns while the strobe is static, and the strobe and the data start together at 2.5 ns at the DRAM, edge-aligned. The time step is at most 1 ps.

## Rotation

The strobe path's delay moves by more than one UI over the corners, so the bit that path 0 takes first is not known from the design alone. Before the lane run, the bench runs the same deck for 12 UI (the clock run) and measures the delay from the strobe's first crossing at the pad to the first falling edge of win_b0. Path 0's first window then covers bit n0 = round(delay / UI). The demux launches the word that starts with that bit on the second rising edge of ck_rd2 after release (benches/demux.py measures this latency), so the bench knows which sent bit each received bit must be. It compares at that one offset, with no alignment search, and a wrong prediction shows as errors.

The first three words after release are dropped as preamble, and the next 64 words (512 bits, four PRBS7 periods and more) are compared. The words are sampled on the falling edge of ck_rd2, as the logic captures them.

## Delay codes

Until the training logic finds the delay code on the model, the bench holds a fixed code for each corner. Each was chosen with benches/strobe_phase.py, which runs the clock run at a few codes and prints the window's phase against the UI. The code whose phase is nearest 0 puts the start of path 0's window on a bit boundary at the pad, which is where an integrating receiver wants it because the strobe and the data share the same line.

| corner | code | strobe path delay at that code | window phase |
|---|---|---|---|
| tt | 116 | 233.9 ps | -0.006 UI |
| ss | 94 | 310.9 ps | -0.020 UI |
| ff | 65 | 155.8 ps | -0.005 UI |

The codes were interpolated from `benches/strobe_phase.py` at codes 0 and 128 (97 and 128 at tt), and the delays and phases in the table are those that the lane's own clock run printed at each corner. Path 0 takes bit 3 first at tt, bit 4 at ss and bit 2 at ff, so the rotation differs by a bit between neighbouring corners, as the design review expects.

## Figures

| figure | how it is measured |
|---|---|
| errors, bits | received bits against the sent PRBS7 at the predicted offset |
| held_eye_mv | at each rising edge of a path's sclk, outp less outn, the lowest value of the 1 bits less the highest of the 0 bits over the compared bits, worst of the four paths (each path is also printed) |
| pad_eye_width_ui | the crossings of the pad voltage through vddq/2 over the compared bits, folded onto one UI, and the largest gap between them |
| read_energy_pj | energy from the slice's vdd and vddq over the compared bits, divided by the bits: strobe receiver, delay line, divider, window generators, integrators, slicers, retimer, demux, bias, vref and the write driver's leakage |
| cpu_seconds_per_bit | CPU time of the lane's ngspice run over the bits simulated |
