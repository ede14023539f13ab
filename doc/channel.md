# Interposer channel and DRAM bench sources

## Design

The channel is five coupled 4 mm lines (second neighbour n2, first neighbour n1, victim v, first neighbour p1, second neighbour p2) modelled as a ladder of 20 pi sections. Each section has a series DC resistance, two skin branches (R in parallel with L), the external loop inductance, a shunt capacitance and a dielectric branch (series R and C to ground). Neighbouring lines couple through K elements on the external inductances and through coupling capacitors at every node. Each end of every line carries 150 fF of microbump and ESD capacitance. The receiver end is open inside the subcircuit, because the receiver is the only load. The values do not follow the corners.

channel/rlgc.py holds the per-length values and writes channel/interposer.sp (`python3 channel/rlgc.py`). The generated file must not be edited by hand, and tests/test_channel.py fails when it differs from the script's output. `python3 channel/rlgc.py --fit` repeats the fit, which the stored values match to four digits.

| subcircuit | ports, in order |
|---|---|
| interposer | d_n2 d_n1 d_v d_p1 d_p2 r_n2 r_n1 r_v r_p1 r_p2 vss |
| interposer_line | d r vss |

The DRAM ends are d_* and the receiver ends r_*. interposer_line is one uncoupled line of the same per-length values, for each wire of the strobe pair.

## Per-length values

| element | value | note |
|---|---|---|
| C | 0.1684 pF/mm | whole capacitance with the neighbours grounded |
| L | 0.1978 nH/mm | external loop inductance |
| R_dc | 2.936 ohm/mm | 11.74 ohm for 4 mm |
| skin branch 1 | 0.7293 ohm/mm in parallel with 0.1084 nH/mm | corner 1.07 GHz |
| skin branch 2 | 4.427 ohm/mm in parallel with 0.0613 nH/mm | corner 11.5 GHz |
| dielectric branch | 4290 ohm mm in series with 3.710 fF/mm | corner 10 GHz, loss tangent 0.01 at 6.4 GHz |

The skin branches follow R(f) = R_dc sqrt(1 + f / 4 GHz) within 3 % from 0.1 to 20 GHz, which is a 2 um thick copper line whose skin depth reaches half its thickness near 4 GHz. The fit solves three targets at 6.4 GHz: 2.0 dB insertion loss, |Z0| = 40 ohm and a phase delay of 6.67 ps/mm (effective permittivity 4.0).

| frequency (GHz) | 1 | 3.2 | 6.4 | 12.8 | 20 |
|---|---|---|---|---|---|
| R (ohm/mm) | 3.31 | 3.91 | 4.69 | 6.11 | 6.99 |
| L with the skin branches (nH/mm) | 0.317 | 0.266 | 0.248 | 0.226 | 0.213 |
| \|Z0\| (ohm) | 59.8 | 43.8 | 40.0 | 37.5 | 36.1 |
| insertion loss, line (dB) | 1.33 | 1.59 | 2.00 | 2.92 | 3.51 |
| insertion loss, line and 150 fF ends (dB) | 1.34 | 1.72 | 2.38 | 3.65 | 5.17 |

Insertion loss is -20 log10 |S21| of the isolated distributed line (interposer_line's per-length values, 4 mm) with both ports referred to 40 ohm and the 150 fF end capacitors excluded. The loss at DC (1.19 dB) is the 11.74 ohm series resistance in the 40 ohm reference. Z0 tends to 34.3 ohm at high frequency. doc/channel_loss.png plots both loss curves to 20 GHz.

![insertion loss](channel_loss.png)

## Coupling

| neighbour | Lm/L | Cm/C |
|---|---|---|
| first (n1, p1 to v) | 0.20 | 0.12 |
| second (n2, p2 to v) | 0.06 | 0.02 |

Lm couples the external inductances. Every line has the same whole capacitance C, so its ground capacitance is C less its coupling capacitances (0.72 C for v, 0.74 C for n1 and p1, 0.86 C for n2 and p2). The coupling of the outer lines to lines beyond the five is thus lumped to ground. Lm/L above Cm/C is an inhomogeneous dielectric, so far-end crosstalk is not cancelled.

## Ladder

Each section delays 1.33 ps at 6.4 GHz, a fifteenth of the 20 ps edge. The ladder's |S21| differs from the distributed line's by at most 0.009 dB up to 20 GHz. The DRAM side of a bench (bus and two strobe lines) alone costs about 1.5 s of CPU a simulated nanosecond with ngspice's default Sparse solver and 1.1 s with `.option klu`, at a 0.5 ps step (100 bits and the tail, 9.1 ns). A 600-bit run of 48 ns took 71 s with Sparse.

## Checks run

All figures were run with the commands named. The channel does not change with the corner, so it was run once.

| figure | value | command |
|---|---|---|
| insertion loss at 6.4 GHz | 2.000 dB | `python3 channel/rlgc.py` |
| \|Z0\| at 6.4 GHz | 40.0 ohm | `python3 channel/rlgc.py` |
| phase delay of 4 mm at 6.4 GHz | 26.7 ps | `python3 channel/rlgc.py` |
| open-end transfer, 40 ohm source, with ends, at 6.4 GHz | -2.88 dB | `python3 channel/rlgc.py` |
| one-UI pulse at the open end, ngspice ladder | 0.3622 V peak at 143.25 ps | `python3 -m pytest -s tests/test_channel.py` |
| same pulse, inverse FFT of the scikit-rf S21 | 0.3631 V peak at 143.25 ps | same |
| largest pulse difference, of the peak | 0.26 % (limit 1 %) | same |
| crosstalk of that pulse on v at the far end of n1 | +23.5 mV, -19.7 mV | same |
| same on n2 | +6.5 mV, -6.2 mV | same |

The pulse test drives 0.4 V for one UI (20 ps edges, 0 to 100 %) through 40 ohm into interposer_line with its far end open, and compares every sample within 1 % of the reference peak. The same test shows that doubling or halving R_dc or the skin branches, or doubling C or L, moves the reference by 5 % to 43 % of the peak, so the 1 % limit catches a factor of 2 in any of them. The coupled test drives v with the neighbours at 40 ohm to ground on the DRAM side and open at the receiver side, and checks that n1 matches p1 and n2 matches p2. The open-end transfer falls steadily with frequency and does not peak near 7.5 GHz, because the line's resistance damps the ring.

## DRAM bench sources

readslice/sources.py writes the DRAM side of a read bench. `dram(start, count, ui, vddq)` returns the deck lines, the victim's bits and the time each bit starts at the DRAM.

| source | pattern | driver |
|---|---|---|
| v | PRBS7 (x^7 + x^6 + 1), seed SEED_PRBS7 = 0x7F | PWL behind 40 ohm |
| n1 | PRBS9 (x^9 + x^5 + 1), seed SEED_PRBS9 = 0x1FF | PWL behind 40 ohm |
| p1 | PRBS11 (x^11 + x^9 + 1), seed SEED_PRBS11 = 0x7FF | PWL behind 40 ohm |
| n2, p2 | held low | 40 ohm to ground |
| rdqs_t, rdqs_c | static low and high until the start, then toggling at every bit boundary | PWL behind 40 ohm, each through interposer_line |

Each driver is an ideal PWL source behind an unscaled 40 ohm bench resistor. Its open-circuit voltage swings 0 V to {vddq} with linear 20 ps edges (0 to 100 %, 16 ps from 10 to 90 %) centred on the bit boundary, so the source's 50 % point is the boundary. Data are low before the start and after the last bit. rdqs_t rises at the start of bit 0, and the strobe toggles for the bits and 8 extra edges (TAIL), then holds. The receiver ends default to dq, dq_n1, dq_p1, dq_n2, dq_p2, rdqs_t and rdqs_c.

readslice/prbs.py shifts the XOR of the two tapped stages into stage 1 and sends it (ITU-T O.150 form). A zero seed or one wider than the register raises ValueError. tests/test_prbs.py checks the period, the run lengths of a maximal sequence, the recurrence, first bits worked by hand and the bad seeds. tests/test_sources.py checks the PWL corners of known patterns and, in ngspice, the 50 % times, levels and 10 to 90 % times of the victim and strobe sources. A 20-bit run with the corner header gave a source high of 0.40, 0.38 and 0.42 V at tt, ss and ff.
