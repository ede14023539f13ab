# Offset calibration

## Calibration switch

During offset calibration the bus is idle and the DRAM's driver is off, so the line floats at whatever level it was left, anywhere from 0 V to vddq. cal high closes cal_switch, which ties the pad to vref, so every path integrates zero input while train_seq takes its votes. The line and its bumps hold about 1 pF, and when the switch closes they share their charge with vref's node. vref must be back within 1 mV of vddq/2 at the first vote, which train_seq takes CAL_WAIT word clocks after cal rises (reset value 64, so 80 ns).

Charge sharing is the smaller problem. Once the pad is tied to vref, the pad's leakage flows into vref, mostly the disabled write driver's pull-down, whose gates sit at 0 V with 0.2 V across it. At ss that is about 0.25 µA, and the 10 kΩ pair of vref_gen alone turned it into 2.0 mV of error at the first vote (doc/failures.md). vref_gen therefore switches a second, 2 kΩ pair onto vref while cal is high. Together with the 10 kΩ pair this gives about 0.85 kΩ at tt, and the error at the first vote stays under 0.5 mV at every corner run. While cal is low the extra pair carries no current, so reading and idle cost what they did before.

The two switches of the extra pair both sit at vref, one above it and one below it, so their gates see the same drive. They carry the pair's current, and the lower one's source sits one drop below vref, so it conducts a little better than the upper one. The drops are kept to a few mV, and vref_gen alone with cal high sits 0.03, 0.05 and 0.02 mV below vddq/2 at tt, ss and ff (its operating point in a scratch deck, not kept as a bench).

| block | ports, in order |
|---|---|
| cal_switch | vdd vss cal dq vref |
| vref_gen | vddq vss vref cal |

| port | function |
|---|---|
| cal | high during offset calibration: cal_switch ties dq to vref, vref_gen switches in its 2 kΩ pair. A static register level, 0 V or vdd |
| dq | the pad |
| vref | vddq/2 for the four integrators |

read_slice takes cal as the port after lck and routes it to both blocks over an estimated 20 µm (4 fF × wire). cal_switch's vdd port carries no device and is there for the block's supply pin.

| device | size | reason |
|---|---|---|
| cal_switch nswitch | nmos_lvt, 16 fins | about 0.7 kΩ at ss with dq and vref near 0.2 V, so the line reaches vref in well under a ns. Off, 35 nA at ff and 105 °C with dq at 0 V. It adds about 0.65 fF to the pad |
| vref_gen rtop, rbottom | 10 kΩ × rscale | unchanged, 20 µA from vddq at tt, on in read and idle |
| vref_gen cdecouple | 3 pF × cscale | was 1 pF. The extra pair's switches leave about 7 fC on vref as cal falls, 2.3 mV at tt with 3 pF. Larger decoupling also keeps the pulse records of the blocks bench within their 0.5 mV drift limit (doc/failures.md) |
| vref_gen rtop_cal, rbottom_cal | 2 kΩ × rscale | 100 µA from vddq at tt while cal is high. 1 kΩ in parallel with 5 kΩ turns the pad's 0.25 µA at ss into about 0.3 mV |
| vref_gen ntop_cal, nbottom_cal | nmos_rvt, 192 fins | about 75 Ω at ss, so the two drops differ by under 0.1 mV. rvt rather than lvt because the lower switch leaks from vref while reading (23 nA at ss). With 64 fins the error at ss rose to 0.67 mV |

The extra pair costs about 40 µW from vddq at tt, and only while cal is high. While reading, vref_gen draws its 20 µA as before, plus the nA leakage of its open switches, so the read energy gains nothing measurable. That leakage leaves vref 0.23 mV below vddq/2 at ss and 0.36 mV at ff_hot_low while reading (row "vref with cal low" below, which includes cal_switch's own leakage with dq at 0 V).

### Bench

benches/calibration.py runs benches/calibration.sp twice at each corner, with the idle line left at 0 V and at vddq. The deck holds the five coupled lines of channel/interposer.sp. The victim's DRAM driver (40 Ω) holds the line at the start level until 1.5 ns and then turns off, which a bench switch at the DRAM end stands for, so from then on the DRAM end is open. The neighbours are parked low through their 40 Ω drivers. The pad carries the disabled write driver, cal_switch, the wires of read_slice.sp and the four integrators' gates as their measured capacitance: 3.83 fF on dq and 1.09 fF on vref for each integrator. These are the largest of tt, ss and ff (ss for both) from benches/calibration_gates.sp (`python3 benches/calibration.py --gates`), which steps dq and vref of one integrator biased by bias_gen with its window closed. The run starts from its operating point with cal low. cal rises through a 4-fin logic inverter at 2.5 ns and falls at 84 ns.

The bench prints vref less vddq/2 at the first vote, 64 word clocks after cal crosses vdd/2, the worse of both start levels in magnitude (vref_error_mv), and the current through the open switch while the DRAM driver holds the line at 0 V or vddq, the worse of both (switch_leakage_ua). It also prints how long vref takes to stay within 1 mV after cal rises, dq less vref at the vote, vref with cal low, and vref's kick after cal falls and its error 40 ns later. The integrators' own switching during the votes, the local clock and resistor mismatch are not in this bench. Each corner took about 5 CPU seconds.

### Results

Schematic. The tt, ss and ff columns come from `signoff sim signoff/read_slice.toml calibration --corner C --out build/sim_cal_C` on branch cal, and the crossed corners from `SIGNOFF_CORNER=C python3 benches/calibration.py` on the same tree. The pad capacitance comes from `SIGNOFF_CORNER=C python3 benches/calibration.py --pad` (1 GHz, worst of dq at 0 V, vddq/2 and vddq).

| schematic | tt | ss | ff | ss_cold | ff_hot_low | ff_slow_passives | ss_fast_passives | ss_high_vddq | ff at 105 °C |
|---|---|---|---|---|---|---|---|---|---|
| vref less vddq/2 at the first vote, worse start level (mV) | 0.051 | 0.317 | 0.030 | 0.053 | 0.458 | 0.021 | 0.288 | 0.356 | 0.452 |
| dq less vref at the first vote (mV) | 0.012 | 0.162 | 0.003 | 0.002 | 0.255 | 0.004 | 0.162 | 0.175 | 0.234 |
| vref within 1 mV from this long after cal rises (ns) | 14.4 | 20.6 | 10.5 | 18.9 | 11.7 | 18.9 | 11.6 | 21.5 | 11.9 |
| cal_switch off, current at dq of 0 V or vddq (µA) | 0.0014 | 0.0150 | 0.0007 | 0.0002 | 0.0353 | 0.0007 | 0.0150 | 0.0153 | 0.0359 |
| vref less vddq/2 with cal low (mV) | 0.013 | 0.228 | 0.005 | 0.003 | 0.360 | 0.007 | 0.152 | 0.232 | 0.367 |
| largest kick of vref after cal falls (mV) | 2.29 | 1.96 | 3.57 | 1.53 | 3.50 | 2.34 | 2.76 | 1.93 | 4.02 |
| vref less vddq/2 40 ns after cal falls (mV) | 0.171 | 0.430 | 0.060 | 0.247 | 0.272 | 0.376 | 0.136 | 0.427 | 0.285 |
| cal_switch's load on the pad, cal low (fF) | 0.65 | 0.64 | 0.67 | not run | 0.67 | not run | not run | not run | not run |
| CPU (s) | 5.6 | 5.0 | 5.6 | 6.2 | 5.7 | 6.1 | 5.7 | 5.5 | 6.5 |

vref is below vddq/2 in every case at the vote, because the pad's leakage pulls it down through the switch, and the error follows that leakage: it is largest hot and fast (ff_hot_low, ff at 105 °C) and smallest cold. The limit of 1 mV (own row cal_vref_error) leaves about twice the worst figure. The switch's own leakage is far below its 1 µA limit (own row cal_switch_leakage), because with dq at vddq its gate sits 0.2 V below its source, and with dq at 0 V only 16 lvt fins see 0.2 V. The ff at 105 °C column is the same bench with SIGNOFF_TEMP=105.

cal_switch adds 0.64 to 0.67 fF to the pad, against about 20.5 fF of the disabled write driver and 150 fF of bump and ESD. In the blocks bench, whose pulse run now carries cal_switch on the pad and vref_gen with 3 pF, the model's figures moved by at most 0.2 mV (`signoff sim signoff/read_slice.toml blocks --corner C`, model on schematic block runs, against `SIGNOFF_CORNER=tt python3 benches/blocks.py` on the tree before at tt and the sign-off run of 77b5815 at ss and ff):

| model on schematic block runs | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| worst-case held eye at byte width (mV) | 102.64 | 102.59 | 112.0 | 112.11 | 86.7 | 86.89 |
| voltage budget's margin (mV) | 4.75 | 4.70 | 14.66 | 14.81 | -7.52 | -7.36 |
| held eye at an estimated 1e-12 (mV) | 113.29 | 113.27 | 114.8 | 114.79 | 98.9 | 98.86 |
| held_eye_mv of model/lane_parameters (mV) | 112.4 | 112.4 | 126.1 | 126.1 | 94.07 | 94.09 |

The lane parameters at tt and ss came out as committed, and at ff the held eye moved from 94.07 to 94.09 mV, so model/lane_parameters/ff.toml was copied from that run, as `make parameters` does. The lane itself was not run with these circuits.

With every wire load doubled (`signoff sim signoff/read_slice.toml calibration --corner tt,ss,ff --at wire=2 --out build/sim_cal_wire2`, which `make wire2` now includes) vref at the first vote is 0.051, 0.317 and 0.029 mV from vddq/2 at tt, ss and ff, and the switch's leakage is unchanged.

The first vote at 64 word clocks is met at every corner run, with vref inside 1 mV after 10 to 21 ns. CAL_WAIT can stay at its reset value of 64.

When cal falls, the pair's switches put their channel charge on vref, which kicks it down by 1.5 to 4.0 mV. vref then returns through the 10 kΩ pair with a time constant of 15 ns at tt, and 40 ns later it lies within 0.43 mV of vddq/2 at every corner run. Whatever reads after calibration should leave vref that long. The 3 pF also takes about 75 ns to charge at power-up, five time constants, but vref stays on through idle, so idle exit does not wait for it.
