# Blocks and ports

Each leaf block is one subcircuit in circuits/NAME.sp, and the subcircuit has the name of its file. The port order below is binding, because circuits/read_slice.sp wires the blocks by position. Supplies come first. Every block has vdd and vss ports, and the blocks that touch the interposer I/O supply also have vddq. Buses are single ports, bit 0 first (code0 is the LSB).

| block | ports, in order |
|---|---|
| vref_gen | vddq vss vref cal |
| bias_gen | vdd vss en lck pbias nbias |
| strobe_rx | vdd vss rdqs_t rdqs_c en ck ckb |
| clock_select | vdd vss ck ckb lck lckb cal cko ckob |
| delay_line | vdd vss cki ckib code0 code1 code2 code3 code4 code5 code6 code7 half cko ckob |
| divider | vdd vss ck ckb rst p0 p1 p2 p3 |
| window_gen | vdd vss pm1 pk pp1 pp2 win_b sclk dump |
| integrator | vdd vss dq vref win_b dump half pbias outp outn |
| slicer | vdd vss inp inn sclk q qb |
| retimer | vdd vss d0 d1 d2 d3 p0 p1 p2 p3 r0 r1 r2 r3 |
| demux | vdd vss r0 r1 r2 r3 p0 p1 p2 p3 rst rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 ck_rd2 ck_rd4 |
| tx_driver | vdd vss vddq d seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 oe dq |
| cal_switch | vdd vss cal dq vref |

Logic levels are 0 V and vdd. bias_gen's lck is the controller's free-running 6.4 GHz clock, which clocks its switched-capacitor resistor. read_slice takes lck and, after it, its complement lckb, then local, which makes clock_select pass lck and lckb to the delay line during calibration, and cal, which closes cal_switch (doc/calibration.md). lck loads the slice with 4 fins of gate in bias_gen and 12 in clock_select, lckb with 12, bias_gen divides it by two on its falling edges, so its current does not depend on the buffer that drives lck or on lck's duty cycle, and it stops the clock while en is low. The pad dq and the strobe pins swing between 0 V and vddq around vref = vddq/2.

## Clocks and path timing

The forwarded strobe is edge-aligned with the data, so each strobe edge marks a bit boundary. strobe_rx makes ck in phase with rdqs_t and ckb in phase with rdqs_c. clock_select passes them as cks and cksb while local is low, each through one inverting gate from the opposite input, and lck and lckb while it is high. The delay line delays cks by its fixed delay plus the code's delay, which grows with the code, and makes cko in phase with cks and ckob in antiphase.

The divider holds p0 and p1 low and p2 and p3 high while rst is high. rst is released while the strobe is static with ck low. After release, p0 rises on the first rising edge of ck, p1 on the next rising edge of ckb, p2 on the next rising edge of ck and p3 on the next rising edge of ckb, so pk rises k UI after p0 and each phase is high for 2 UI. p2 is the complement of p0 and p3 the complement of p1.

Path k (0 to 3) takes window_gen inputs pm1 = p(k-1), pk = pk, pp1 = p(k+1), pp2 = p(k+2), indices modulo 4. Times are in UI after pk rises.

| interval | 0 to 1 | 1 to 2 | 2 to 3 | 3 to 4 |
|---|---|---|---|---|
| phases high | p(k-1) and pk | pk and p(k+1) | p(k+1) and p(k+2) | p(k+2) and p(k+3) |
| window_gen | win_b low | sclk high | dump high | all inactive |
| integrator | integrates | holds | resets outputs to 0 V | waits |
| slicer | latch holds the last decision | decides on the rising edge of sclk | latch holds | latch holds |

The integrator's outputs rise from 0 V during the window, and outp less outn is the gain times the window average of dq less vref. The slicer's q goes high when inp is above inn at the rising edge of sclk, and its SR latch holds q and qb until the next decision. Slicer output k is therefore valid from its decision, about 1.5 UI after pk rises, until the next decision 4 UI later.

The retimer brings the four slicer outputs to one clock phase, and the demux gathers two such 4-bit groups into rx0 to rx7 at 1.6 GHz. rx0 is the earliest bit of the word. The demux launches rx0 to rx7 on the rising edge of ck_rd2 (1.6 GHz), and the logic captures them on its falling edge. ck_rd4 (800 MHz) is the word clock of the deserialiser. The demux's own dividers are held by rst with the divider, so the bit that each rx output carries is fixed by the strobe path's delay alone. ck_rd2 first rises on the first rising edge of p3 after release, and its second rising edge, 11 UI after p0 first rises, launches the word whose rx0 is path 0's first decision. ck_rd4 is high during even words.

The tx_driver is high-Z while oe is low. In the read lane it sits on the pad with oe low, because its drain capacitance loads the read. Each of its eight segments is a 29-fin NMOS pull-up from vddq and a 35-fin NMOS pull-down, 320 ohm each at tt. d and oe are gated once for all segments into up_on and down_on, and each segment passes them to its two output gates through transmission gates while its seg input is high, with a clamp that holds both gates low while it is low. That is 94 device lines, where a NAND3 and an inverter on each side of each segment took 146, and the pad sees the same output devices: benches/tx_driver.py gave the same pad capacitance, leakage and pull resistances to the last printed digit as the previous design at tt, ss and ff (doc/block_benches.md).

## Delay line

circuits/delay_line.sp is generated by circuits/delay_line.py, which holds every size. One chain of 35 inverting stages of p 15, n 12 fins, behind a p 5, n 4 input buffer, carries both edges of cki. Each load is a transmission gate whose far side is open: an enabled gate adds its channel to the node and follows the node to both rails, so it keeps no charge from one edge to the next, and the first strobe pulse after an idle meets the loads as every later pulse does.

| part | nodes | devices |
|---|---|---|
| thermometer unit u (1 to 7) | 2u-1 and 2u before stage 15, 14+2u and 15+2u after it | 47, 45, 45, 45, 45, 45 and 46 fins a device |
| bit 4 | 30 and 31 | 45 fins, no dummy |
| bits 0 to 3 | 32 and 33 | 5, 8, 14 and 23 fins, bits 0 to 2 with a 2-fin dummy gate |
| no load | 15, 34 and 35 | |
| outputs | line35 | predriver, splitter inverter, drivers of cko (p 16, n 14) and ckob (p 14, n 12), a 6-fin cross-coupled pair |

Each loaded pair has one rising and one falling node at every edge, and stage 15 mirrors the order of the pairs after it, so every code loads both halves alike and their duty drifts cancel. Each half of a unit has its own gate nets from 12-fin inverters, because the line's edges couple into a gate net, and a net shared by both halves met their edges at code-dependent times. A dummy gate is on while its bit is off and its far net carries the same wire load, so a small bit weighs its fins less the dummy's at every corner and wire. Bits 3 and 4 have no dummy, so their far nets' wire load, switched off at each carry, cancels that of the unit switched on. The line has 272 device lines (the two-chain line before it had 320).

ckib is not used inside the line, since strobe_rx's cross-coupled outputs hold ck and ckb complementary and clock_select passes both through matched gates. half is not used either: the gated half stages of the earlier lines moved the delay by under 4 %, and half rate is to be built later, so the port stays only for read_slice's wiring.

The table holds the delay bench with strobe_rx and clock_select in front of the line, `signoff sim signoff/read_slice.toml delay --corner C`, with `--at wire=2` for the wire 2 columns (schematic, commit ac39b65, doc/block_benches.md and doc/calibration.md). Every delay row is met in all six runs except strobe_duty at ss with wire = 2 (signoff/pending). The line fed by strobe_rx directly gave delays of code 0 of 327.9, 458.1 and 251.3 ps at tt, ss and ff and duty errors of +0.95, +0.88 and +0.88 ps (+0.73 ps at ss with wire = 2).

| whole delay bench (schematic) | tt | ss | ff | tt, wire 2 | ss, wire 2 | ff, wire 2 |
|---|---|---|---|---|---|---|
| lost_pulses, worst of the eight idle codes | 0 | 0 | 0 | 0 | 0 | 0 |
| narrowest first cko pulse from idle (ps) | 78.6 | 77.2 | 78.8 | 78.2 | 75.9 | 78.6 |
| delay of code 0 (ps) | 339.3 | 473.9 | 260.1 | 361.5 | 512.2 | 273.0 |
| range (ps) | 199.4 | 264.1 | 162.1 | 204.9 | 273.1 | 165.4 |
| largest step (ps) | 1.69 | 2.34 | 1.30 | 1.63 | 2.08 | 1.28 |
| smallest step (ps) | 0.71 | 0.91 | 0.55 | 0.69 | 0.86 | 0.49 |
| monotonic | 1 | 1 | 1 | 1 | 1 | 1 |
| duty error of cko and ckob (ps) | +0.88 | +0.94 | +0.94 | +0.69 | +1.04 | +0.80 |
| strobe_rx, clock_select and delay_line power (mW) | 1.55 | 1.34 | 1.86 | 1.66 | 1.46 | 1.96 |

## Device geometry

Every device is drawn at the kit's one gate length, l=20n, because the ASAP7 rules fix the gate length exactly and the model cards have no length bins. A device that needs more length is a series stack of 20 nm devices with their gates tied.

The cards are bulk FinFETs, so a device without junction areas has no junction capacitance. Every device line carries asej, adej, psej and pdej from one rule. A diffusion is nfin·27 nm wide (the fin pitch) and 34 nm long (the 54 nm gate pitch less the 20 nm gate). A contacted source or drain belongs to one device. The uncontacted diffusion between two gates of a stack is shared, so each of the two devices carries half of it.

| diffusion | area | perimeter |
|---|---|---|
| contacted, one device | nfin × 918e-18 m² | 2 × (nfin × 27 nm + 34 nm) |
| shared between two stacked gates, each device's half | nfin × 459e-18 m² | nfin × 27 nm + 34 nm |

For example a 4-fin device with both ends contacted carries asej=adej=3.672e-15 and psej=pdej=2.84e-07. tests/test_devices.py holds every device line of circuits/ to this rule.
