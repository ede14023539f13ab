# Design failures

Each failure met while building the read slice, with its cause and fix, newest at the end of each section.

## Sizing tables
- The inverter deck at ss and ff printed "singular matrix" warnings while finding its operating point, and the bench runner treats those words as fatal. A `.nodeset` on every node of each chain fixed it.
- The inverter's output transition was searched after the input's 50 % crossing, but the output can pass 20 % before that. Each transition is now searched after the previous edge of the same node.
- A gds check over a 20 mV drain step was 4.4 % off, because the default reltol allows that much error in a current difference. That check deck runs with reltol = 1e-6.
- gm against a derivative on a 20 mV grid was off by up to 8.4 % from the exponential's curvature. The test uses a 10 mV grid.

## Measurement code
- The square-wave test expected four falling edges, but its time grid ended before the fourth. It expects three.
- The energy tests at first missed a fault that integrated outside the window, because a constant or linear current gives the same trapezoid sum either way. A test with a current that is not linear and a window that ends between samples catches it.

## Channel
- With sqrt(L/C) set to 40 ohm, |Z0| came out at 45 ohm at 6.4 GHz, because the line's resistance and internal inductance raise it. L and C are now fitted to |Z0| = 40 ohm and the delay at 6.4 GHz.
- A PRBS9 test vector worked out by hand was wrong (four zeros instead of five). It was worked out again from the polynomial.

## Integrator, bias and reference
- The operating point was singular at nodes that only leakage defines. A keeper now holds the idle half-rate capacitor plates at 0 V.
- PMOS gate capacitors tied to vdd moved that singular matrix from device to device. The integrating capacitors are NMOS inversion capacitors with the gate at vdd.
- Inline comments after a device that start with `*` gave "unknown parameter". Inline comments start with `$`.
- The first sizing (40-fin capacitors) gave a gain of 1.08 at tt with the on-side output at 258 mV, 107 mV past saturation with dq at 0 V. With 56 fins the gain is 0.81 and the margin -12 mV. This still misses the gain target (see doc/integrator.md).
- Doubling the dump switches to 6 fins raised the reset residue from clock feedthrough to about -17 mV of common mode. Open.
- The held value of a mid-window step is 14 to 17 % off the linear prediction, because the pair's sources charge after the window opens and discharge into the outputs after it closes. Open.

## Divider and window generator
- NAND2 followed by inverters cannot give an active-low win_b and an active-high sclk and dump with the same number of stages. win_b is built from the complement phases.
- The complement phase fell 4.2 ps after the rising phase at tt, because the pull-up through two stacked PMOS was slow. The latch PMOS went from 3 to 5 fins (0.18 ps).
- With ck high during reset, the reset devices fought the master's data stage and drew 150 uA. Series enable devices on rst and rst_b in both latches brought it to 11 nA.
- sclk rose 2.4 ps before win_b because the input that switches at win_b's rising edge sat low in the NMOS stack. That input moved to the upper device (0.37 ps).
- At ss, dump rose 5.3 ps after sclk fell, because the first stage switched late on the slow phase edges. One more fin on the upper first-stage NMOS gave 1.78 ps, and shortened the window from 78.4 to 76.3 ps at tt. Open.

## Slicer and write driver
- The slicer decided in 50.6 ps at tt because an NAND latch puts two slow gates in series. A latch driven directly from the StrongARM outputs, with slvt cross-coupled pairs, decides in 29.1 ps.
- The common-mode kickback was 49 mV because the tail swings about 0.6 V through the input gate capacitance. 0.45 fF of cancellation to the inverted sclk reduced it to 18.5 mV at tt.
- The starting state of q and qb made the operating point singular. The slicer bench ramps its supplies from 0 V.
- The slicer bench's 4-fin dump left 13 % of the previous input at ss. An 8-fin dump over 1.5 UI with a correction run fixed it.

## Retimer and demux
- Static flip-flops put 324 devices in the retimer and demux and took 5 CPU minutes at tt for a short bench, about 20 CPU minutes in a lane. The data latches lost their keepers (188 devices), and only the dividers keep static latches.
- PRBS7 from seed 0x7F starts with the word 00000010, which barely tests bit order. The demux bench uses seed 0x5A.

## Strobe receiver and delay line
- strobe_rx with resistor loads swung only 0 to 0.25 V, below the NAND threshold, and ck never toggled. The loads are NMOS with their gates at vdd.
- The first delay line (17 inverters a side with one-fin varactor loads) had a code-0 delay of 269 ps and a range of only 95 ps at tt, because an off varactor still loads its node with about half its on capacitance. The loads became NMOS switches with a PMOS gate capacitor behind them.
- With two thermometer units on each of four node pairs, the line swung only 0.17 to 0.69 V at code 128 and stalled at code 255, because the rising node of a pair takes about two thirds of the pair's load. Each unit got its own pair.
- With the binary bits on the same pair as unit 7, the line stalled at code 255 at ss. The bits moved to an eighth pair.
- The line was not monotonic: bit 4 was worth about 15 codes, units further down the chain weigh more, and a 1-fin LSB carried its node's fixed wire load, so bit 0 was worth 1.3 to 1.6 LSB. The LSB is 2 fins, the bits are 2, 4, 8, 17 and 35 fins, and each unit's fins are set to 1.06 times the binary worth ahead of it at its place in the chain.
- A first calibration of the units gave carry steps of 3.2 ps at tt and 4.4 ps at ss. Rescaling to 1.06 times the binary worth brought the worst carry to 1.9 ps.
- With the old output inverter (p 6, n 4) and a 4/4 input buffer the duty error was 7.4 ps at tt. A p 5, n 3 buffer, a p 6, n 5 output and 7 fins of unit 1 moved from node 2 to node 1 brought it under 1 ps at tt. At ss it is still -11 ps. Open.
- The gated half stages that should double the delay at half rate are starved by their shared 16-fin enables, so half = 1 moves the delay by under 4 %. Open.
- The delay bench first measured carry codes 60 ps after the code changed, before the loads settled, and read carries of -5.6 ps at ss. It waits 250 ps.
- Code pins driven through 500 ohm broke the operating point. Static code pins are driven by 2-fin inverters in the benches.
- Each code simulated from its own operating point took 5 s, so a sweep of 256 codes took 21 CPU minutes a corner. The bench steps through every code in one transient and checks it against five static runs (about 13 CPU minutes a corner).

## Lane
- The operating point of the whole lane did not converge with KLU or the default solver, even with gmin stepping. The lane starts from 0 V with its supplies ramped in 100 ps, and vref starts at its final value.
- A maximum step of 0.5 ps took 6.7 times as long as 1 ps on the lane (24,577 against 3,947 iterations over 1.5 ns), and KLU was slower than the default solver. The lane uses 1 ps and the default solver.
- With the second delay line design the ss lane was error-free but held only 29 mV of eye, against 64 mV with the third design at the same window phase. The cause was not isolated.
