# Offset calibration

Each of the four paths cancels its own input-referred offset, integrator plus slicer, with a signed current DAC on its integrator outputs. While calibrating, the logic holds dq at vref, takes the path's decisions and searches the sign and then each code bit from the top (train_seq, doc/logic.md). The DAC adds a current to one output while the window is open, so it shifts the held difference as a dq offset would, and its step in dq is the DAC current over the pair's gm. Its current sources copy the tails' stack at pbias, so the current follows the tails' current and the step follows the gain over the corners. The codes are static levels from the register block, one sign and five code bits a path.

## Trim DAC

circuits/trim_dac.sp. Five binary current sources are stacks of two PMOS at pbias, as the integrator's tail is. A code switch passes a bit's current to the node sum, and an off bit's current goes to vss through a PMOS of its own, so every source always carries its current and the code switch of an off bit sees almost no voltage. Two sign switches take sum to the plus or the minus side. On each side two PMOS with joined sources steer the current into the output while win_b is low and into vss otherwise, so the side, sum and the sources keep one level in and out of the window, as the integrator's drain steering keeps its tail node. Both outputs carry one window switch whatever the sign. The DAC has 30 device lines.

### Ports

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 0.7 V core supply |
| pbias | input | the tails' gate from bias_gen |
| win_b | input | the path's window from window_gen, current reaches an output only while it is low |
| sign | input | low adds the code's current to outp (outp less outn up, as dq above vref), high to outn |
| code0 to code4 | input | magnitude 0 to 31, code0 the least significant bit, active high |
| outp, outn | output | the integrator's outputs |

In read_slice.sp path P's DAC takes sign P and trimP_0 to trimP_4, after lck in the port list.

### Sizes

| device | size | reason |
|---|---|---|
| sources | pmos_lvt, stacks of 2·2^b (source end) and 3·2^b (drain end) fins, bit b | the tail's stack at pbias, so the current follows the tail's; the ratio sets the step between 1.94 and 4 mV at tt, ss and ff, where 2 + 2 fins gave about 2.1 mV at tt and 3 + 3 fins about 3.9 mV at ss (probe runs); the larger drain end takes the larger share of the mismatch |
| code switches | nmos_lvt, 2·2^b fins | under 0.1 V at full current at ss, so the sources stay saturated (source 4 at 0.41 V against vdd 0.665 V in a probe run with 3 + 2 fins); 1, 1, 2, 4 and 8 fins left source 4 at 0.58 V and compressed code 31 by 20 % at ss |
| off-bit switches | pmos_lvt, 2^b fins | hold an off source near its on level, so its code switch leaks little into sum |
| sign switches | nmos_slvt, 16 fins | sum within 50 mV of the side at the full current of about 50 uA at ss |
| window switches | pmos_slvt, 8 fins, four | slvt holds the side near 0.3 V at full current, so the sources keep their headroom; one 8-fin drain on each output |
| window and sign inverters | 3 and 1 fins | the off switches' gates; the sign is static |

### Mismatch

With σ = 30 mV/√fins on each device, one σ of the least significant source's drain end moves its current by 15 % at tt and its source end by 24 % (2 and 3 fins, `ngspice` operating points of one stack at the tt pbias of 0.434 V, not kept as a bench). The sources run at the tails' density, in weak inversion, so each device's share is near the weak-inversion gm/ID. The error of the step from code 15 to 16 is the most significant source's error less the sum of the four others, and its σ is the root sum of their absolute errors: about 1.7 steps at tt and 1.1 steps at ss. That is not under half a step. A binary DAC at this current needs the area of long devices: with σ of the carry at a sixth of a step, each source's stack would be 8 to 10 devices long, about 45 device lines a DAC against 30, and the four DACs would then hold about 15 % of the lane's device lines. The offset bench draws every device and shows what this does to the trimmed offset (doc/failures.md).

### Settling

At code 0 no current reaches sum, and sum and the side fall towards 0 V. After code 0, the first window at code +1 loses part of its charge while the nodes charge to their working level (about 17 % at ss), and after code ±1 a window at code 0 still takes the charge that sum held (0.62 mV held, then 0.21 mV, at ss). Between codes that both carry current the nodes move by tens of millivolts and settle within the idle part of a cycle. The blocks bench therefore holds code 0 for four windows and code +1 for two and reads the last, and fails when the last two differ by more than a tenth of a step. A search that reads a decision soon after a code change should wait about 1 ns after leaving code 0.

### Results

RESULTS
