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
- The bench read the held value a quarter UI after the window on a 0.5 fF load. Read at sclk's rise with the real slicer as load, the first cut's gain was 0.698 at tt, 0.599 at ss and 0.756 at ff, against 0.81, 0.70 and 0.87 printed before (benches/integrator.py, schematic).
- Kit-true first cut: the l=40n tails and bias devices and the l=30n pair became stacks of two l=20n gates, and every device got junction areas. Read the same way, the gain fell to 0.376 at tt, 0.284 at ss and 0.462 at ff, because the stacked 2-fin pair has about half the gm and the junctions add to the outputs. This was the baseline of the redesign.
- A triode degeneration with its gate at vref saturated on the dq side when dq fell below vref, so that side never took more than about two thirds of the tail and the held value stopped at -55 mV while the other sign reached 119 mV. It was removed.
- The constant-gm core oscillated near 0.4 GHz with its hold capacitor on the degeneration node and no dominant pole. 40 fF on pcore fixed it.
- At ss, nbias sat at 0.25 V, at the threshold of the start-up sense device, so the start-up kicked the running core every 0.75 ns. A 1-fin nbias diode and a 4-fin slvt sense device fixed it.
- The switched capacitor's 6-fin switches, driven by unbuffered NAND phases, moved only 40 % of the charge at ss, so the core ran 30 % below fclk·C·V there. Buffered non-overlapping phases and 32-fin switches bring it within 10 %.
- With the core alone tracking C/T, the gain still spread 1.5 to 1 between ss and ff, because the reference's gm·R moves from 0.93 in moderate inversion at ss to 1.5 in weak inversion at ff. Half of the integrating capacitance is now an inverted NMOS gate, which follows the process the same way, and the spread over the seven corners is 1.28 to 1.
- The common tail follows the lower of dq and vref. At 0.23 uA a fin the tail current took most of a UI to lift it after a 0, so a 1 after a 0 lost most of its held value: in a PRBS7 run on the windows the lowest 1 held -7.5 mV at ff (a bit error). A 3 times higher current density, a 64-fin tail instead of 96 and 2 fF from dq to the tail node bring the lowest 1 to 36.6 mV at ff and 46.0 mV at ss.
- 6-fin dump switches left 13 % of the held value on 27 fF at ss, which showed as 13 to 17 mV of history. 16 fins leave under 1 %.
- The integrator bench made win_b, dump and sclk from PWL sources with window_gen's nominal timing and gave a gain of 0.917 at ss, while the blocks bench and the slicer bench, both clocked through window_gen, gave 0.82 and 0.79. The bench now takes them from window_gen on four phases and gives 0.789 at ss and 0.940 at tt. sclk rises 2.7 ps after win_b's rising crossing, but the integrator's own inverted window closes 16.2 ps after it at ss (11.7 ps at tt), so the slicer decides 13.5 ps before the outputs stop integrating at ss (9.0 ps at tt). With the PWL clocks at tt, win_b rose in 3.5 ps, sclk came 5.4 ps after it and the window inside closed 8.0 ps after it, so the decision came only 2.6 ps early. Open (integrator_gain misses at ss).
- With the phases through the bench's 3-fin inverters on the lane's phase load, the window was 84.5 ps at ss, 6.4 ps over a UI, because the slow rising phase closed it late, and the gain read 0.90. The divider's clocking bench holds the settled window within 1.2 ps of a UI. The phases now leave through an inverter of the divider's output size (7 p and 6 n fins), and the window is 75.6 ps at ss.
- bias_gen's tails' current came from 1-fin NMOS mirror stacks, a 16-fin reference and a 2 × 16-fin pbias diode. One σ of delvtrand on single devices moved it by up to 12.0 % at ss, 20.2 % as a root sum of squares (`SIGNOFF_CORNER=ss python3 benches/bias_sensitivity.py` on that design), and it moves the gain of all four paths together. The reference now has 96 fins at half the pair's density on a 60 fF switched capacitor, the NMOS mirrors are stacks of 8 gates of 8 and 16 fins, and the pbias diode has the tail's size (doc/integrator.md, Bias mismatch).
- A first resizing, with a 48-fin reference and NMOS stacks of 4 gates of 4 fins, left 9.3 % over the largest devices. The drain-end gate of the NMOS diode moved the tails 4.6 %, more than the other three gates together, so the stacks grew to 8 gates of 8 fins.
- With the resized core, 87 fF on pcore and a 1-fin kick, two of the six starts at ss during a supply ramp had not settled after 8 ns (pbias still moved 2.2 mV in the last ns), because nbias stalled at the start-up trip for about 2 ns while the core's current grew on its own. 40 fF on pcore and a 2-fin kick settle them by about 4.5 ns.
- A 100 ps supply ramp then coupled nbias up to 0.43 V through the larger mirror and ratio devices, above the start-up trip, and the 1-fin pull-down had not taken it back below the trip when en rose 50 ps after the ramp. The start-up stayed off and pbias settled 5.7 ns after en at ss. An 8-fin pull-down leaves nbias at 0 V before en, and that start settles in about 2 ns.
- At ss with vddq at 0.42 V (ss_high_vddq) vref rose 20 mV and the tail margin fell to 42.5 mV against the 50 mV that keeps pbias in charge of the tail current. The 48-fin pair sits about 20 mV lower on the tail node, and the margin there is 64.0 mV.
- On the windows of window_gen the gain at ss was 0.789 against the 0.85 of integrator_gain. The 48-fin pair raises gm/ID at the same tail current, and the gain at ss is 0.872.
- With the 48-fin pair and 2 fF from dq to the tail node, the history at ff on window_gen's windows was 11.4 mV against the 10 mV of integrator_history: after a -190 mV bit the held values of ±50 mV came out 9 to 11 mV smaller, because the larger pair's sources take more charge to lift. 4 fF gives 6.6 mV at ff.
- The 48-fin pair raised the gain at ss from 0.789 to 0.872 on window_gen's windows, but the blocks bench at ss gives a model budget of 57.6 mV of held eye after offset and noise, against 59.6 mV before and a 60 mV limit: its worst-case held eye fell from 87.6 to 86.8 mV, as the transfer compresses more at large inputs. Open.
- The 200 mismatch draws at tt, with bias_gen drawn, spread the mean gain of the 50 bias_gen groups by 10.5 % (σ), about 10 % from bias_gen, where the sensitivity run at ss gives 7.0 % of tail current. Open at tt.
- The integrating window at ff was 3.28 ps longer than one UI in the lane (sign-off run, schematic, wire = 1) against the 3 ps of window_width, because the 12-fin lvt steering switches conduct from low levels on win. Four integrator changes were tried on trial copies, each on the window bench's nominal deck (`benches/window_mismatch.py --draws 0`, schematic) at tt, ss and ff with wire = 1 and 2. The present integrator gives +1.81 and +1.64 ps at tt, -0.03 and -0.10 ps at ss, and +2.51 and +2.60 ps at ff, with switch levels of 0.30 and 0.23 vdd at ff with wire = 1. Its integrator bench gives a gain of 1.113 at ss and 1.027 at ff and an on-side margin of 39.4 mV at ss.
- nmos_rvt steering switches (12 fins, 65 mV more threshold in the kit's cards) gave +0.30 and +0.49 ps at tt, -1.70 and -2.02 ps at ss, and +1.56 and +1.61 ps at ff, with levels of 0.35 and 0.40 vdd at ff. The integrator bench (schematic) gave a gain of 1.089 at ss and 1.015 at ff, an on-side margin of 28.6 mV at ss (39.4 mV with lvt) and 190.0 mV at ff, a tail margin of 82.7 mV at ss and a history of 9.65 mV at ff, so every integrator row holds. ss moved about 1.8 times as far as ff, because win's edges are slower at ss.
- nmos_sram steering switches (12 fins, 143 mV more threshold) gave -0.93 and -1.15 ps at tt, -3.76 and -4.45 ps at ss, and +0.54 ps at ff. The window at ss is then too short, and the integrator bench was not run.
- A 24-fin window inverter (nwindowp and nwindown, 16 fins before) with lvt switches gave +1.24 and +1.27 ps at tt, -0.43 ps at ss, and +2.18 and +2.10 ps at ff. Faster win edges shorten ff by only 0.4 to 0.5 ps, because the larger inverter loads win_b and moves ss as well.
- nmos_rvt switches with the 24-fin window inverter gave +0.11 and +0.04 ps at tt, -2.02 and -2.29 ps at ss, and +0.97 and +1.38 ps at ff. The integrator bench gave a gain of 1.086 at ss and 1.010 at ff, an on-side margin of 29.9 and 190.6 mV, a tail margin of 82.7 mV at ss and a history of 9.80 mV at ff, so every integrator row holds. Over 16 draws with wire = 2 (seeds 7000 to 7015) the window's σ was 0.60 ps at ss and 0.26 ps at ff, and its bound 4.47 and 2.38 ps, against 0.62 and 0.30 ps and 2.30 and 3.66 ps with the present integrator. The architecture's window budget of 3 ps would then miss at ss instead of ff.
- None of these changes was kept, and the lane was not run on any of them. The lane reads about 0.7 to 1 ps longer than the window bench at ff and about 0.8 ps longer at ss, so rvt switches with the 24-fin inverter would put the lane near -1.5 ps at ss and +1.7 to +2.4 ps at ff. That is the best centred of the four for window_width, and it is the one to run through the lane next. The window budget wants the nominal windows nearer together instead: the threshold moves ss about 1.8 times as far as ff, so it widens the spread from ss to ff from 2.7 to 3.7 ps with wire = 2, while the 24-fin inverter alone narrows it to 2.5 ps. The steering switches are not drawn in the window bench, so their mismatch at the higher threshold is not yet known. Open.
- The lane was then run on the last of them, nmos_rvt switches with the 24-fin window inverter, at ss and ff with wire = 1 on a trial copy (`signoff sim signoff/read_slice.toml lane --corner C`, schematic, trained on the committed lane parameters of the present integrator, so parameters_current = 0). It read 0 errors in 512 bits at both, held eyes of 128.70 and 84.21 mV, and worst integrating windows 2.58 ps short at ss and 1.84 ps long at ff, both within window_width's 3 ps, with the switches' levels at 0.50 and 0.67 vdd at ss and 0.29 and 0.33 vdd at ff. With the draws' σ of 0.60 ps the budget with mismatch would be 4.38 ps at ss, so it would still miss there. The change was not kept in this revision, because tt, wire = 2, the rebuilt lane parameters, the crossed corners and the steering switches' own mismatch were not run on it.

## Divider and window generator
- NAND2 followed by inverters cannot give an active-low win_b and an active-high sclk and dump with the same number of stages. win_b is built from the complement phases.
- The complement phase fell 4.2 ps after the rising phase at tt, because the pull-up through two stacked PMOS was slow. The latch PMOS went from 3 to 5 fins (0.18 ps).
- With ck high during reset, the reset devices fought the master's data stage and drew 150 uA. Series enable devices on rst and rst_b in both latches brought it to 11 nA.
- sclk rose 2.4 ps before win_b because the input that switches at win_b's rising edge sat low in the NMOS stack. That input moved to the upper device (0.37 ps).
- At ss, dump rose 5.3 ps after sclk fell, because the first stage switched late on the slow phase edges. One more fin on the upper first-stage NMOS gave 1.78 ps, and shortened the window from 78.4 to 76.3 ps at tt. Open.
- Junction areas on every device (doc/blocks.md, "Device geometry") moved the settled window of the clocking bench as it then stood from 76.3 to 75.8 ps at tt, from 76.1 to 74.6 ps at ss and from 76.7 to 76.7 ps at ff, and ck to p0 from 29.8 to 36.0 ps at tt (schematic). The ss window was 3.6 ps short of one UI.
- The clocking bench drove ck and ckb through kit inverters, whose unequal rise and fall gave the divider a duty error of the bench's own. ck and ckb are now complementary sources behind 500 ohm, which leave at most 0.04 ps of duty error at the divider input.
- With junction areas the complement phase p(k+2) fell 0.6 ps after pk rose at tt, which shortened every window by as much. The latch PMOS went from 5 to 6 fins, and the complement now falls within 0.7 ps of the rising phase at every corner and crossed corner.
- window_first_b's 1-fin pull-up opened every window about 2 ps late at tt, because its node also carried a 3-fin NMOS drain and a 2-fin PMOS gate that only holds win_b high. They went to 2 and 1 fins. Every settled window is now within 1.2 ps of one UI at every corner and crossed corner, which closes the short window above (doc/block_benches.md).
- The first window after release is up to 7.9 ps short at ss, on path 0 only, because p0's first rise after a long reset comes 3.9 ps late and p2 falls 1.6 ps after it. The cause inside the divider was not isolated. The settled figures leave out the first two windows of each path. Open.
- In the review of the first lane the clocking bench crawled on 5 fs steps at slow process and 0 °C (361 s against 22 s) while it found its operating point. It now starts from ramped supplies and takes 19 s there.
- At ss with every wire load doubled the window drawn over 16 seeds (benches/window_mismatch.py) had a σ of 6.43 ps with window_gen's 1-fin and 2-fin window stages and the integrator's 3-fin window and 2-fin hold drivers. The phases took 57 to 65 ps from 20 to 80 % there with the window stages tried, so the switching level of each stage on them, and its mismatch, sets the window edges.
- Two NAND2 stages of 4 to 8 fins a device with a 6 and 7-fin integrator inverter gave a one-σ sum over the window devices of 2.24 ps, and the nominal window moved by up to 12 ps for a 2-fin change of the first stages' ratio. One NAND2 of pm1 and pk (7 and 9 fins) with an 8-fin inverter gave 2.00 ps, the same with 16 and 20 fins 1.22 ps. win_b is now that single NAND2, whose edges pass one pull-down and one pull-up as sclk's and dump's do.
- win_b from one stage closed the window 28 ps before sclk rose at ss with wire = 2, and the clocking bench found no sclk edge within half a UI of win_b's rise. sclk's first stage got an 8 and 7-fin pull-down against a 2-fin pp1 pull-up, so that it switches early on the rising phase, and a 6-fin pk pull-up, so that sclk falls before dump rises. With dump's stages as they were, dump rose 26 ps too early and then 18 ps after sclk fell, which left the clocking bench's last sclk fall without a dump edge before the run ended. dump's first stage of 4 and 3 n fins and 3-fin second-stage pull-up put it 7 ps after sclk's fall.
- A window NAND2 of 22 and 29 fins loaded each phase with about 134 fins of gates, and p0's first edge after release came 2.4 ps after the next ckb edge at ss with wire = 2 (first_edge_ok = 0). The pk pull-up and the pm1 pull-down, whose mismatch moves the window least, went to 6 and 14 fins, which leaves that edge 1.85 ps early, against 7.2 ps before this revision.
- The window budget of the architecture (worst settled window plus three σ within 3 ps) is not met: at ss with wire = 2 the window is 1.12 ps short with a σ of 1.42 ps over 16 draws, 5.36 ps in all. With the divider's output inverters three times as strong on a trial copy, the phases rise in 30 ps and the one-σ sum falls from 1.30 to 0.77 ps. Open.
- The divider's single output inverter (7 p and 6 n fins) drove 10.5 fF of wire and gates and 90 fins of window_gen inputs on each phase, and the phases rose in 65 ps at ss with wire = 2, which set the window's σ. Each phase now leaves through a buffer of two inverters, 7 p and 6 n fins on the latch node, which load it as the single inverter did, and 28 p and 24 n fins on the phase. The phases rise in 17.8 ps there, the window's σ over the same 16 draws fell from 1.42 to 0.63 ps, and the first-edge margin grew from 1.96 to 18.6 ps (doc/block_benches.md, Window edges). This closes the budget on the window bench. The lane was not rerun.
- A buffer of 5 p and 4 n fins before 21 p and 18 n fins let p2 fall 1.4 ps before p0 rose at ss with wire = 2, and one of 3 and 3 fins 3.1 ps after it. The first stage's 7 to 6 ratio keeps the complement skew within 0.7 ps at every corner and crossed corner.
- With the faster phases dump rose only 1.3 ps after sclk fell at ff with wire = 1 (nominal window deck, 2.1 ps before). sclk's pk pull-up went from 6 to 8 fins, which gives 2.4 ps. A weaker dump first stage (3 and 2 fins) gave 4.1 ps at ff but put dump 15 ps after sclk at ss, which would shorten the dump, and was not kept.
- The lane measured its window on win_b at vdd/2 and the window bench on the integrator's win at vdd/2, but the integrator integrates while its steering switches conduct. In short lane runs and the window bench (schematic) they take half of their share of the pair's current at win levels of about 0.40 vdd rising and 0.56 to 0.60 vdd falling at ss, 0.32 to 0.36 and 0.39 to 0.51 at tt, and 0.21 to 0.31 at ff, so at tt and ff they conduct longer than win's high time at vdd/2. With the window_gen of the sign-off run the windows they integrate over were 3.3 to 3.4 ps long at ff and 1.9 to 2.0 ps at tt in the lane, where win_b read 0.7 to 1.0 and 0.6 to 1.0 ps. The lane and the window bench now measure win at those levels (doc/lane.md, Integrating window).
- Shortening the window in window_gen, each tried on the window bench's nominal deck at ss and ff with wire = 2 (`benches/window_mismatch.py --draws 0` with the steering currents, schematic), from -0.10 ps at ss and +2.60 ps at ff. Every change of the NAND2 moved ss about 1.7 times as far as ff, because the phases' edges are slower at ss (17 against 7 ps), while the excess grows from ss to ff with the switches' levels. The pull-down of pk from 20 to 16 fins gave -1.59 and +1.73 ps, and was not kept because that device's mismatch moves the window most. The pm1 pull-up from 16 to 22 fins gave -3.17 and +0.81 ps. The pk pull-up from 6 to 10 fins gave -0.37 and +2.43 ps. The whole NAND2 at 1.5 times its fins gave +0.26 and +2.74 ps, so faster win_b edges do not move the switches' levels. The pm1 pull-down from 14 to 8 fins gave -4.28 and +0.34 ps.
- The pm1 pull-down from 14 to 11 fins opened the window later and gave -1.68 ps at ss and +1.65 ps at ff with wire = 2 on the window bench, the two corners centred, with σ = 0.64 ps over the 16 draws at ss (against 0.62 ps before), and the clocking bench's first-edge margin and sclk and dump spacings moved by at most 0.1 ps at every corner. It was not kept. In a short lane run at ff with wire = 1 the window was still 3.13 ps long (3.37 before), because the switches' levels on win fell with it. At ss with wire = 2 the blocks bench and the training then chose code 174 where the present window_gen gives 89, one UI later, and the lane stopped because path 0 took bit 9 first, beyond its allowance of 8 (its integrating windows there were 0.49 ps long at worst). Every change of the NAND2 moves every corner the same way, while the excess runs from about 0 at ss to 2.5 ps at ff on the window bench, so the spread over corners is the integrator's (the level at which its 12-fin lvt steering switches conduct on win's edges), and the lane adds the divider's complement skew under the delay line's clock edges. The row window_width and the window budget stay open (signoff/pending).

## Slicer and write driver
- The slicer decided in 50.6 ps at tt because an NAND latch puts two slow gates in series. A latch driven directly from the StrongARM outputs, with slvt cross-coupled pairs, decides in 29.1 ps.
- The common-mode kickback was 49 mV because the tail swings about 0.6 V through the input gate capacitance. 0.45 fF of cancellation to the inverted sclk reduced it to 18.5 mV at tt.
- The starting state of q and qb made the operating point singular. The slicer bench ramps its supplies from 0 V.
- The slicer bench's 4-fin dump left 13 % of the previous input at ss. An 8-fin dump over 1.5 UI with a correction run fixed it.
- Junction areas moved the slicer's decision time from 1 mV on the bench with ideal held inputs from 29.1 to 39.8 ps at tt, 42.4 to 58.2 ps at ss and 21.8 to 29.3 ps at ff, and its energy from 5.0 to 7.3 fJ at tt (schematic). One-fin reset devices, cross-coupled pairs of 6 and 4 fins, 6-fin SR drivers and a 16 and 14 fin clock inverter brought it to 37.7 ps at tt and 54.9 ps at ss on that bench.
- On the integrator, with sclk from window_gen, the decision takes 39.7 ps at tt against the architecture's 0.5 UI (39.1 ps). A 32-fin tail with 3-fin output inverters gained 0.9 ps with ideal held inputs but nothing on the integrator, so it was not kept. Open.
- The slicer bench on the integrator first aimed every input with one fitted gain and missed 1 mV by 15 to 25 % at ss, because bias_gen had not settled by 6 ns and the gain moved from decision to decision. Decisions now start at 12 ns, and each decision's gain is measured again between runs. The aims still moved one another, because the integrator's held value depends on the window before it, so each aimed decision now follows one with a fixed input.
- The slicer bench fails at ss and ss_fast_passives, because bias_gen had not settled by the first decision at 12 ns there (pbias still moved 12.6 and 66.6 mV over the decisions). The bench stops with that message rather than aim on a moving gain. The cause was bias_gen's slow start during the supply ramp (Lane on trained codes below). With the 1-fin lvt start-up sense the slicer bench runs and decides right at every corner and crossed corner (doc/block_benches.md).
- The first slicer with junction areas had an offset of about 34 mV σ at its own input (200 draws at tt, doc/integrator.md), against about 12.5 mV that the 15 mV budget leaves it. The first suspect, the 1-fin reset devices, moved the trip by under 0.3 mV for one σ each (benches/slicer_offset.py at tt, schematic). The cause is the latch: the pair's drains rise to the tail's level within a few picoseconds, so the pair has little gain left when the cross-coupled PMOS turn on, and one σ on a cross-coupled PMOS moved the trip by 17.7 mV, 1.44 times its own σ. The input pair gave 7.1 mV and the cross-coupled NMOS 6.8 mV. The root sum of squares over every device was 28.5 mV, below the 34 mV of the draws (see the draws check in doc/integrator.md).
- Each attempt below is scored by the root sum of squares of the input pair and both cross-coupled pairs (benches/slicer_offset.py with --devices on the p side at tt, times √2 for the n side) and by the decision time from 1 mV (benches/slicer.py at tt, against 39.7 ps). A 32-fin pair with 12-fin lvt cross-coupled PMOS and 8-fin NMOS gave 24.5 mV and 42.4 ps: the higher threshold moved the trip more (15.5 mV for one σ, against 11.0 mV with slvt), so the longer integration before the latch did not help. With slvt it gave 18.2 mV and 39.7 ps.
- A 64-fin pair with 8-fin cross-coupled pairs gave 23.4 mV and 43.1 ps. A cross-coupled PMOS moves the trip by 1.05 to 1.47 times its σ at every pair size tried, so a larger pair does not divide the latch's offset, and the latch must grow. A 32-fin pair with 24-fin cross-coupled PMOS gave 14.1 mV and 40.7 ps.
- A 64-fin pair, 40-fin cross-coupled PMOS, a 48-fin tail and 3 fF on each drain gave 9.1 mV, but decided in 43.4 ps and took the integrator's gain at tt from 0.99 to 0.90 in the slicer bench, through 3.2 fF of input capacitance with 1.8 fF of kickback cancellation. The capacitance on the drains keeps the pair's gain until the cross-coupled PMOS turn on (2 fF took one σ of a cross-coupled PMOS from 8.1 to 6.5 mV), and a stronger tail wins back its delay. Cross-coupled NMOS of 8 and 16 fins moved the trip alike (4.5 mV), so they stay small.
- Output inverters skewed 6 fins n to 2 fins p fired set_b and clear_b together at ss on the common rise of out_p and out_n, in a deck with ideal inputs that was not kept. They are 4 and 4 fins.
- With 1-fin reset devices on the larger drains (48-fin pair and 4 fF), that deck decided the same sign at ss for alternating inputs of ±1 mV, because the drains kept part of the last decision. The drains have 4-fin and the outputs 2-fin reset devices.
- The design kept has a 48-fin pair, 40-fin cross-coupled PMOS, 6-fin cross-coupled NMOS, an 80-fin tail and 3 fF on each drain. An 80-fin tail and a 20 and 18 fin clock inverter, instead of 64 fins and 16 and 14 fins, bought back 1.2 ps in a deck with held inputs and raised a cross-coupled PMOS's shift from 5.3 to 5.8 mV. It gives 12.6 mV σ in 200 draws at tt, 13.8 mV with the slicer's share over the ss gain (doc/integrator.md, Mismatch), and decides 0.1 to 0.3 ps slower than the first slicer at tt, ss and ff (doc/block_benches.md). Its q droops 99 mV at tt while out_p and out_n rise together, against 35 mV before, because its 10-fin pull-downs conduct more. 2-fin keepers took it from 135 mV.
- The write driver's pad capacitance with oe low went from 5.9 to 20.5 fF at tt (5.6 to 20.2 fF at ss, 6.3 to 20.9 fF at ff), because the 64 fins a segment of output devices now carry drain junctions on dq. Its resistances did not move. The lane's pad carries the extra 15 fF. Not changed.
- The write driver bench's resistance sweep stopped short of vddq/2 at ff_slow_passives, because the 120 ohm source divides the sweep and the driver is fast. It now sweeps 2 V either side of vddq/2.

## Retimer and demux
- Static flip-flops put 324 devices in the retimer and demux and took 5 CPU minutes at tt for a short bench, about 20 CPU minutes in a lane. The data latches lost their keepers (188 devices), and only the dividers keep static latches.
- PRBS7 from seed 0x7F starts with the word 00000010, which barely tests bit order. The demux bench uses seed 0x5A.
- Junction areas moved the demux launch from 11.61 to 11.73 UI at tt, 11.90 to 12.07 UI at ss and 11.43 to 11.51 UI at ff, the worst setup and hold about the capture edge from 292 and 325 ps to 289 and 329 ps at tt (283 and 329 ps to 278 and 336 ps at ss), and the power from 28.5 to 35.0 uW at tt (schematic). Every corner still gave 0 errors in 16 words.
- The demux bench's operating point failed at slow process and 0 °C in the review of the first lane. The bench now ramps its supplies from 0 V with rst high and passes at every crossed corner.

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
- With junction areas on every device the line stopped at ss at code 255: in static runs node 8 swung only 0.10 to 0.64 V and cko gave two edges. The gated halves of all 32 stages drew their current through one shared 16-fin enable pair. Each stage now has its own pair, shared only with the same stage of the other chain, which switches the other way, and every node swings rail to rail at ss code 255. How far the shared supply sagged was not measured.
- The duty error of -11 ps at ss had three parts, found with static runs that probe each node at codes 0 and 255. strobe_rx gave ck -5.1 ps, because its 3-fin NAND output stage and the cross-coupled keeper could not finish an edge in half a period at ss (ck swung 0.06 to 0.57 V). The line's input buffer (p 5, n 3), whose weak n had been sized to hold the duty cycle at tt, added about +3.6 ps at ss, and the output inverter about -1 ps. strobe_rx now squares the pair's outputs in two NAND stages with cross-coupled inverters between the sides and drives ck and ckb through inverters coupled the same way. The line has an even 4/4 buffer and a predriver and driver at its end.
- The line then still lost 2 to 3 ps at ss code 255, alike in both chains. A loaded node rises more slowly than it falls, because the NMOS switch lets its load follow the node only up to about 0.5 V, and node 1, fed by a sharp edge, does not cancel its pair partner as the later pairs do. Cross-coupling the two chains at every second node did nothing. Cross-coupled inverters at the predriver, where the edges are sharp again, took it from -3.1 to -0.8 ps. Drivers of p 14 and n 12 fins with a 6-fin coupled pair on ck, ckb, cko and ckob took the duty error at ss with every wire load doubled from -2.5 to -0.9 ps.
- With every wire load doubled, the old 6/5 output inverter swung cko only 0.02 to 0.54 V at ss into 12 fF of divider and wire. The new driver swings it rail to rail.
- After the static preamble the first strobe pulse shrinks at each loaded node, because a load held high for a long time sits above its level in steady running and slows the node's first fall. At ss at code 255 that pulse dies before cko (lost_pulses = 1). The bench took the first output edge as the start of its delay tracking and would have read such a delay one period too long. It now sums the hops rdqs_t, ck, every second node of the t chain and cko from settled edges. The divider then starts one strobe period later at such codes, which only the lane's clock run sees.
- The junction areas made the units light against the bits: with units of 69 to 74 fins every carry was -1 ps at tt and -2.2 ps at ss. The bits weigh about 5 % more against a unit at ss than at tt and 3 % less at ff, so the units are sized for carries between 0 and 2.5 ps at all three corners.
- With every wire load doubled the carry from code 31 to 32 falls by 0.5 to 1.3 ps, to -0.6 ps at ss and -0.1 ps at ss_cold, so the line is not monotonic there. Each bit's load net carries 0.15 fF·wire·cscale, switched with the bit, which is about a third of the LSB's load but a small part of a unit's. An unloaded stage between the bits' pair and the predriver did not change it. Open.
- From the idle state the first strobe pulse dies sooner than after 300 ps of strobe from 0 V. At ss with every wire load doubled at code 255, runs of strobe_rx and delay_line from the operating point (supplies up, en low, rdqs_t low) lost the first pulse between nodes 9 and 10 of each chain, against node 11 after the 0 V ramp. The loads of the nodes that are high at idle (even nodes of the t chain, odd of the c chain) sat at vdd (0.665 V) against 0.515 V while running, and each such node's first fall came 3.5 to 4 ps late against its running fall, each node low at idle 1.4 ps late. The first high pulse of the t chain's odd nodes, 72 ps while running, shrank to 70.5, 65.7, 59.3, 49.3 and 26.0 ps at nodes 1, 3, 5, 7 and 9, faster at each step because a short pulse leaves its loads unsettled. Even with the loads near their running level (0.55 V after the ramp) the first fall of an idle-high node came 2.4 ps late, so the load's excess level alone is not the whole cause. Open.
- A load whose state at DC equals its state while running cannot be built from one switch and one capacitor with the pairs kept balanced. An NMOS switch passes its load fully low and a PMOS switch fully high, so such loads must sit on nodes low at idle (NMOS) and high at idle (PMOS). Both kinds then slow the edge that leaves the idle level, the rise of an NMOS-switched load (charge to mid-swing at ss, 78-fin switch and 156-fin capacitor: 14.4 fF rising, 4.6 fF falling) and the fall of a PMOS-switched one (4.9 and 10.9 fF). Every loaded node would slow the same strobe edge, a duty error common to both chains that the cross-coupled outputs cannot cancel. An NMOS capacitor behind an NMOS switch did not reverse it (11.1 and 4.5 fF).
- Transmission-gate loads (NMOS and PMOS switch in parallel, no capacitor, the bits' complements from 2-fin inverters, each bit on one stage) are full-swing and symmetric (14.0 and 13.6 fF at ss for 78 and 78 fins) and keep no state: from the idle state at ss with every wire load doubled at code 255, the first pulse reached cko 65 ps wide against 77 to 79 ps running. They hold the node near both rails, though, where the present load lets go, so the node settles slowly. With units of 62 to 68 fins a device the range was 113.6 ps at ff against the 140 ps row, and with 76 to 92 fins the loaded nodes at ss with wire = 2 swung only 0.03 to 0.62 V and the line stopped at codes 192 and above. A try with 76 to 83 fins and the bit stages twice as strong gave 134.5 ps at ff, lost 2 pulses from the idle state at ss with wire = 2 and a carry step of 5.6 ps. The transmission gates were not kept. Open.
- With transmission-gate loads the units weighed 35.3 LSB at ss with almost no wire load, 33.4 with wire = 1 and 31.7 with wire = 2, and 35.3 and 34.2 at ff with wire = 1 and 2 (static runs of codes 0, 31 and 32). The wire load of the bits' load nets, fixed while a bit's fins scale with its weight, sets most of the spread of the unit's weight over corners and wire, as it does in the present line. Stronger bit stages with proportionally larger bits shrink that share, but the one try above overshot the bits' weight and was not retuned. Open.
- The operating point of the present line from the idle state failed at ss with every wire load doubled (gmin and source stepping failed, singular matrix at the capacitors' internal nodes). An rshunt of 1e12 ohm, under 1 pA a node, lets it converge. The idle runs of benches/delay.py use it.
- Lighter loads on more nodes did not save the first pulse. One chain of 31 stages with the NMOS-switch loads spread over 28 nodes (39 fins a switch, four nodes a unit, 290 device lines) lost it at ss with every wire load doubled at code 255 (lost_pulses = 1). Its first high pulse shrank by about 1.3 ps a node, from 74.1 ps at node 1 to 38.4 ps at node 27 and 26.6 ps at node 29, and died before node 30: the shrink follows the total excess charge of the idle-high loads, not how it is spread. The range was 245.5 ps at ss with wire = 2 and 157.0 ps at ff. Static and idle runs of the benches/delay.py functions on a generated netlist (schematic, codes 0, 31, 32, 255).
- Transmission-gate loads on the same 28 nodes of one chain (NMOS and PMOS of 40 fins, far side open, 312 device lines) keep no state: from the idle state at ss with wire = 2 and code 255 the first pulse reached cko 78.7 ps wide (lost_pulses = 0). The range was 138.9 ps at ff, 170.1 at tt and 229.8 at ss with wire = 2, the units 31.5 to 32.1 LSB with carries of 0.44 to 0.59 ps. A single chain has no complementary chain to cancel its duty drift, though, and cko's duty error was -9.6 ps at ss with wire = 2 and +3.7 ps at tt: each loaded pair added about -0.2 ps, the input buffer about -2 ps and the output splitter the rest. Same runs as above.
- In that chain with the NMOS-switch loads the duty error was -26 ps at ss with wire = 2, and -9 ps with every unit gate on the code7 pin: the stacked PMOS of the NOR-type unit gates let the unit nets bounce with the line's edges. With transmission gates and ideal gate nets (vdd and vss) the drift at code 255 matched code 0's. Units 5 to 7 now come from NAND-type gates of the code pins and a 12-fin inverter each, the other decoder gates have three times their fins, and the complements come from 12-fin inverters.
- An unloaded stage 15 moves the pairing by one node, and the drift of the pairs after it (+0.15 to +0.25 ps a pair at ss) takes back that of the pairs before it. A 5/4 input buffer brought line2 from -2.7 to +0.2 ps at ss with wire = 2. With units of 43 fins and bits of 2, 4, 8, 18 and 36 fins each even node of the line then stayed within ±2.1 ps of ck's duty cycle in the static runs at tt, ff and ss with wire = 2, codes 0 and 255.
- The output splitter set the rest. A transmission gate from line31 to drive_t against an inverter to drive_c (the phase splitter) moved the pair's duty by about 3 ps between ss with wire = 2 and tt, at every sizing tried (pass gates of 4/4, 6/6, 8/4, 10/6 fins, slvt, predrivers of 4/4 to 9/7): cko's duty error was +1.8 ps at tt and ff with 0.7 ps at ss, or within ±0.5 ps at tt and ff with -3.3 ps at ss. Taking drive_t from line30 left a stage of skew between the sides (-13 ps of duty at drive_t). A second inverter behind drive_c (p 4, n 5) tracked the corners better, but cko's path then has one inverter fewer than ckob's: with drivers of p 14, n 12 cko's duty error was -1.6 ps at ss with wire = 2 and code 0, and a driver of one PMOS fin more or one NMOS fin less moved it by 1.3 to 1.8 ps at ss against 0.4 to 0.6 ps at ff. The best, a cko driver of p 16, n 14, gave -1.09 and -0.06 ps at ss with wire = 2 (codes 0 and 255) and +0.55 and +0.69 ps at ff (static runs of benches/delay.py's functions). That line (314 device lines) was run through the whole bench (below) and was not kept, because strobe_duty holds ±1 ps.
- The whole bench on that line (`signoff sim signoff/read_slice.toml delay --corner C`, at tt, ss and ff and with `--at wire=2` at tt and ss, schematic, doc/block_benches.md) passed every strobe pulse from the idle state, with the narrowest first pulse at cko 74.4 ps (ss with wire = 2) to 79.1 ps over the eight codes, and ranges of 146.2 ps at ff to 245.1 ps. Its sweep found what the static runs of codes 31 and 32 could not: the binary bits were not binary. A transmission gate's open far node carries the net's fixed wire load and has no capacitor behind it, so each bit weighs a fixed 0.38 ps at tt plus 0.26 ps a fin, and the 2-fin LSB weighed 0.9 ps against 0.7 ps of range a code. Steps from 15 to 16 were -0.35 ps at tt and -2.21 ps at ss with wire = 2, the carries 2.7 to 4.7 ps, so delay_step and delay_monotonic failed at every corner run, and strobe_duty at ss (1.50 ps) and at ss with wire = 2 (1.62 ps). By the tt sweep's steps, bits of about 2, 5, 12, 26 and 54 fins would be binary at tt, with units of about 55 fins to match, but these were not tried. The bench took 777 to 927 CPU seconds a corner, mostly its sweep. The line was not kept.
- Dummy gates that are on while their bit is off (bits 0 to 2, 1 fin) cancelled the fixed weight of the bits' wire load at tt (0.04 ps left), but at ss with wire = 2 the small bits still weighed 0.19 ps more than their fins, because a 1-fin gate does not show its far net's wire load within an edge as fully as the bit's own gate does. Dummies of 2 fins with bits of 5, 8 and 14 fins were kept. Bits 3 and 4 have no dummy, so that the wire load of their four far nets, switched off at each carry, cancels that of the unit's four. Static runs of benches/delay.py's functions on generated netlists (schematic, codes 0 to 32).
- With all five bits on nodes 30 and 31 (up to 98 fins a node), bits added up to less than their single weights: at ss, codes 7, 8 and 16 summed to 26.9 ps against 24.0 ps for code 31 in the line without gated halves. Bit 4 now sits alone on nodes 30 and 31 and bits 0 to 3 on nodes 32 and 33, and stages 34 and 35 carry no load, so the output stage sees sharp edges at every code. Same kind of runs.
- In the earlier single chain, code 128 loaded seven pairs before stage 15 and one after it, and its duty error was the worst of the three codes (1.50 and 1.62 ps at ss with wire = 1 and 2). Each unit now takes one pair before stage 15 and the mirror pair after it.
- cko from line31 and ckob from line30 through two inverters each, with cross-coupled pairs after the predrivers and at the outputs, gave cko -1.7 to -5.0 ps and ckob +1.5 to +5.4 ps at ss with wire = 1 and 2 and at tt with wire = 2. Stage 31's own rise and fall asymmetry on the slow edge of the loaded line30 sits in one path only, so it shows as opposite duty errors of cko and ckob, which cross-coupling cannot cancel. Not kept. Static runs as above.
- Stronger output coupling pairs (10 and 14 fins each way against 6) moved cko's duty error at tt from +0.60 to -0.83 and -1.85 ps with ckob almost unmoved. Not kept.
- The gated half stages were dropped, since half = 1 moved the delay by under 4 %: each stage is one inverter of p 15, n 12 fins, which also keeps the unloaded stages' duty drift under 0.1 ps over 14 stages.
- With one gate net for the four nodes of a unit, the unit weights at tt ranged from 22.3 to 29.4 ps and the carries from -1.9 to +6.9 ps (static runs of codes 31, 32, 63, 64, ..., 224). Unloaded hops stayed put while every loaded hop moved by 0.2 to 0.6 ps with units far away, and probes showed the unit nets bouncing by 35 to 65 mV with the line's edges, more when edges of the two halves, whose spacing modulo the strobe period changes with the code, met on the net. Unit nets from identical 12-fin inverters left it. Drivers and complements of 24 fins, tried before on the older decoder, moved the duty drift at codes 128 and 255 by up to 0.2 ps at tt, and their effect on the unit weights was not measured. A gate net for each half of a unit (14 drivers and 14 complements) gave units of 25.3 to 26.7 ps at tt, and the duty error of cko and ckob no longer moved with the code (within 0.15 ps over codes 0, 128 and 255). That line, with units resized to 47, 45, 45, 45, 45, 45 and 46 fins, was kept.
- The first whole bench on the kept line at ss with wire = 2 stepped -0.94 ps from code 15 to 16 and +3.68 ps from 16 to 17, and 0.4 and 2.3 ps around each later carry of bit 4, so delay_monotonic and delay_step failed there while the static runs of those codes were monotonic. The sweep applied a code that moves no unit 0.85 periods (133 ps) before its edge reached cko, but line30, bit 4's first node, switches up to 112 ps before cko at ss with wire = 2, so bit 4 turned on while the measured edge was passing it. The bench now applies such codes 0.95 periods before; the edge of the period before still clears the bit nodes, which switch at least 19 ps before cko at ff.
- Two complementary chains of 32 stages (p 14, n 11 fins, no gated halves) with transmission-gate loads, kept cross-coupled at the input, the predrivers and the outputs, were built beside the single chain: units of 43 and 44 fins on four nodes each among nodes 1 to 28, bit 4 (43 fins) alone on the pair 29 and 30, and bits 0 to 3 (3, 6, 11 and 19 fins, 1-fin dummies on bits 0 to 2) on the pair 31 and 32. The whole bench met every delay row at tt, ss and ff with wire = 1 and 2, with duty errors of -0.71 to +0.30 ps, the narrowest first pulse from the idle state 73.7 ps (ss with wire = 2), steps of at most 2.01 ps and ranges of 174.0 ps at ff to 289.3 ps (`signoff sim signoff/read_slice.toml delay --corner C [--at wire=2]`, schematic). It was not kept: it has 394 device lines against the single chain's 272, draws 2.26 to 3.28 mW for strobe_rx and the line against 1.33 to 1.93 mW, and its bench took 896 to 1,069 CPU seconds a corner against 552 to 632. With all five bits on one pair of that line the bit nodes swung only 0.06 to 0.56 V at ss with wire = 2 and the first pulse died at code 255. With unit 2 at 44 fins the carry from 63 to 64 was 2.53 ps at ss.

## Clock select
- An AOI22 for each output, with the strobe's and the local clock's PMOS each in parallel with a select PMOS, let the idle lck's PMOS add its drive to the strobe's pull-up whenever lck was low. With lck toggling at 9/8 of the strobe period, the hop from ck to the select's output moved by 2.0 ps from edge to edge, and the delay line's nodes by 3.0 ps, at tt (static run of code 0 of benches/delay.py's functions, schematic). Each output is now two tristate inverters with the select devices next to the output, which left 0.01 to 0.04 ps at tt, ss and ff.
- A transmission-gate multiplexer (6 fins each way) added only 1.3 to 2.7 ps, but it passes strobe_rx's duty error uninverted, and the delay line's cko and ckob came out 0.99, 1.32 and 0.82 ps long at tt, ss and ff, over the strobe_duty row at ss (static runs of code 0, schematic). Not kept.
- Tristate inverters of n 4 and p 5 fins per device left the strobe's output 1.0 ps short at tt, and n 4 and p 6 fins 0.55 ps long. The delay line's cko came out 0.5 to 1.0 ps longer than its input, and cko's and ckob's errors summed to about 1.4 ps at tt whatever the input. A local branch of n 3 and p 4 fins moved its own skew by 0.95 ps from ss to ff, short at ss, where the select's inversion of lck's own error from the clock buffer (0.89 ps long at ss, 0.32 at ff) adds to it, so cks came out 1.34 ps short at ss. The local branch now has n 5 and p 7 fins per device, whose skew moves by about 0.5 ps. Static runs of code 0 and the local run of benches/delay.py's functions, schematic.
- A strobe branch of n 5 and 6, p 7 and 8 fins brought cko and ckob to about equal errors, +0.57 and +0.83 ps at tt, and strobe_duty to 0.83, 0.55 and 0.77 ps at tt, ss and ff (`signoff sim signoff/read_slice.toml delay --corner C` at commit a9e64ef). The model's window width error at tt rose from 0.43 to 0.92 ps with it, though (`signoff sim signoff/read_slice.toml blocks --corner tt`). ckob lags cko by about 4.5 ps, so the divider's phases rise on ckob's edges and the windows alternate by ckob's duty error, which had been 0.45 ps without the select. The select can move ckob's error only against cko's. With n 5 and p 7 fins (commit ac39b65) the window width error at tt is 0.58 ps and strobe_duty 0.88, 0.94 and 0.94 ps, but with every wire load doubled at ss strobe_rx's ck is only 0.17 ps long, the inversion leaves cks 0.49 ps long, and the delay line makes cko 1.04 ps long at code 255, over the row (`--at wire=2`). Back at n 5 and 6, p 7 and 8 fins (commit 9872263) that run gave 0.26 ps, but ckob came out 1.02 ps long at ff with wire = 2. n 6 and 7, p 9 and 9 fins gave 0.41 ps at ss and 0.99 ps at ff with wire = 2 (static runs of codes 0 and 255) and 0.77 ps of ckob's error at tt. n 5 and p 7 fins were kept for the windows, and strobe_duty at ss with wire = 2 is open (signoff/pending).

- With the select in the path the blocks bench's strobe run at ss (`signoff sim signoff/read_slice.toml blocks --corner ss` at commit c316580) printed a fixed delay of 396.27 ps and a first window 152.2 ps before its strobe edge, against 536.9 and 544.3 ps before. The strobe path settles from the supply ramp in a wave that leaves the delay line's ckd at 120.8, 312.9, 341.2 and 473.2 ps, and its last edge, now 15.8 ps later, reaches the divider after rst's release at 0.4 ns and opens path 0's window at 484.5 ps, before the strobe's first edge. The run then pairs each window with the strobe edge a period earlier, so the printed fixed delay is about 536.9 + 15.8 - 156.25 ps. After a real idle the line is settled when rst falls, so this is the bench's power-up start, but the lane's release at 0.45 ns is as close. Fixed: the strobe run now releases rst at 0.8 ns and starts the strobe at 1.0 ns, and at ss it printed a fixed delay of 553.42 ps and its first window 561.28 ps after its strobe edge (`signoff sim signoff/read_slice.toml blocks --corner ss` after the merge of the clock select). The lane's bursts now start from the settled idle lane, so its strobe path is settled when rst falls.

## Lane
- The operating point of the whole lane did not converge with KLU or the default solver, even with gmin stepping. The lane starts from 0 V with its supplies ramped in 100 ps, and vref starts at its final value.
- A maximum step of 0.5 ps took 6.7 times as long as 1 ps on the lane (24,577 against 3,947 iterations over 1.5 ns), and KLU was slower than the default solver. The lane uses 1 ps and the default solver.
- With the second delay line design the ss lane was error-free but held only 29 mV of eye, against 64 mV with the third design at the same window phase. The cause was not isolated.

## Logic
- A train request written together with idle = 0 was lost, because the sequencer cleared its pending requests while it still stood in the idle state. Pending requests are now cleared only while idle is set.
- Recalibration left one path 4.2 mV off with a 4 mV step. The vote at code 7, which left 0.2 mV against 1 mV rms of noise, was a near tie, and a turned majority on the last bit leaves a successive approximation one step low. A second vote at the next code up after the last bit fixed it.
- The recalibration case took the stored rotation from training on the tt lane parameters, and checks first that it is not a multiple of four, as S1 needs. With the redesigned slicer the tt parameters moved (held eye 108.7 to 104.5 mV, centre phase 0.017 to 0.016 UI), and the widest passing run moved one UI, from code 177 and rotation 5 to code 68 and rotation 4, so the case stopped on that check before it recalibrated. The two runs are within a code of each other in width. The case now sets the stand-in's fixed delay so that the centre lies at rotation 5, as the rotation case sets each rotation, and the planted vote fault still fails it.
- In the stock flow on RVT cells the half ck_rd2 period from the falling-edge capture registers through the two-word barrel shift into the ck_rd4 word register missed setup at the slow corner by 73 to 106 ps, from synthesis to the routed layout, and repair_timing could not move it. That half period also holds the skew between the two read clocks' trees. LVT cells throughout met it by 12.38 ps (benches/flow.py at eb1813c). The barrel shift now sits on the word clock side after the FIFO, which carries each word with the one before it, so the capture registers feed the ck_rd4 register with no logic between them (205 ps of slack there on LVT) and the rotation needs no crossing into ck_rd4.
- The flow's detailed router took 26 of the flow bench's 37 CPU minutes on ASAP7 (two full passes of about 9 minutes and pin access of about 3), against the run plan's 10 for the whole bench. A core utilisation of 30 % and one thread instead of four took as long. Open (signoff/pending, flow_cpu_budget).
- The sequencer raised cal in the word clock that entered its hold, and divider_reset only one word clock later, and it dropped cal the same way at the end, so the clock select (driven with cal) would have switched between the strobe and the local clock under a running divider. This was found by reading train_seq when local_clock was added, not in a run. cal and local_clock now change one word clock after divider_reset rises, and the cal_wait case fails if either changes while divider_reset is low.
- Under pytest the cocotb runner exits on a failed case, so the first tests of the planted calibration bugs ended with SystemExit instead of reading the failed case's record. run_cases in benches/logic.py now counts a runner that exits as no case passed and returns the records, as the wake readout already did.

## Model and blocks bench
- The pulse records carried the slow settling of vref over the run, about 0.1 to 0.2 mV/ns, and peak-distortion analysis added it up over 30 cursors as 5 to 10 mV of false ISI on each line. The reader now takes each pulse less the straight line through its start and the end of its record.
- The strobe's differential voltage crosses 0 V while the supplies ramp, so the first strobe crossing was found at 0 ps. Crossings before the strobe starts are dropped.
- At ss the delay line at code 255 swallowed the strobe's first edge after a static period, so pairing the n-th output edge with the n-th strobe edge gave 363 ps for code 255 instead of 207 ps. The delay lines' edges are now paired from the end of the burst.
- bias_gen gained a local clock port, lck, which circuits/read_slice.sp does not wire yet. The whole-slice strobe run fails on that until read_slice.sp passes lck through. Open.
- The voltage budget at ss ends at 59.64 mV of held eye after the trimmed offset and the noise at 1e-12, so the budget's margin is -0.36 mV against the 60 mV limit (budget_margin_mv, `signoff sim signoff/read_slice.toml blocks --corner ss`, model on schematic block runs). The ss transfer gain of 0.82 leaves it short: the worst case holds 87.6 mV, and the offset and noise take 27.9 mV of it through that gain. At ff the same budget ends at -4.42 mV (gain 0.97, worst case 88.7 mV), which model_budget_margin, held at ss only, does not judge. Open, and the row model_budget_margin stands in signoff/pending.
- With the single-chain delay line the strobe path's fixed delay grew by about 136 ps at tt and 188 ps at ss (model/lane_parameters), and the lane bench stopped at ss because path 0's first window fell on bit 9 at the trained code 159, beyond its allowance of 8 bits (`signoff sim signoff/read_slice.toml lane --corner ss`, schematic). At code 255 it would fall on bit 11. The allowance is now 12 bits, which adds four simulated bits to each burst.

## Lane on trained codes
- The first lane on trained codes held no eye at ss (held values within 2 mV, 9 errors of 512), although the model on the same corner's block runs expected 103 mV. pbias sat at 0.56 V and nbias at 0.185 V: bias_gen had started while its supply was still ramping, because the bench held en at vdd from time 0, and its core settled in the low-current state with the start-up device just off. The registers reset to idle, so en rises only at idle exit, after power-up. The bench now raises en through a logic inverter at 0.15 ns, and pbias settles to 0.41 V at ss. bias_gen's start-up should still recover from a start during the supply ramp (next note).
- The logic's training case compared its rotation with the other extreme corner's, which a lane run's one-corner parameter file does not hold, so it failed there. That comparison is made only when the file holds both corners.
- With en high during the supply ramp, benches/bias_startup.py found 10 of its 42 cases out of the running state 8 ns after the ramp: every ramp at ss and ss_fast_passives, and the 100 ps and 1 ns ramps at ss_cold and ff_hot_low. At ss pbias sat at 0.570 V and nbias at 0.193 V, as in the lane. It was a slow start, not a second stable point. The core came out of the ramp with nbias at 0.21 to 0.47 V, higher after a faster ramp, coupled up from the rising supply through the ratio device, while the reference device carried under 60 nA. The start-up's 4-fin slvt sense trips at 0.16 to 0.20 V of nbias, below that state. At 105 °C the start-up never fired, and the core's own loop took about 7 ns to leave the state at ff_hot_low and had not left it 8 ns after the ramp at ss. At ss_cold it fired only when nbias had decayed below the trip, about 4 ns after the ramp. A 1-fin lvt sense device moves the trip to 0.26 to 0.29 V over the seven corners, and the running nbias (0.40 V at ff, the lowest) stays at least 105 mV above it. Every case now reaches the running state, the settled pbias and nbias moved by under 0.01 mV at every corner, and the settling from en at ss fell from 2.42 to 2.01 ns on that bench (schematic, `make bias_startup`).
- The planted fault integrator_capacitor_typo (22 fF integrating capacitors) was caught by model_worst_eye at ss (58 mV against 60) with the first slicer. With the slicer grown for offset, the same typo saturates the ss transfer beyond -180 mV, where the held value falls back 0.36 mV from -210 to -240 mV, and the blocks bench stops there because no memoryless model fits a transfer that is not monotonic. The sign-off run counts that stop as an error, not as a caught fault. The fault stays in as a listed miss (signoff/pending), and a second planted slip, the integrator's input pair written with 3 fins where 32 belong, moves the model's worst eye to 51.8, 35.0 and 59.7 mV at tt, ss and ff (blocks bench on a patched copy, schematic).
- The model now takes the measured transfer as it is, folded or not, and leaves monotonicity to the integrator bench's own row. With that the typo gives an eye at every corner: the blocks bench on a patched copy (`signoff sim signoff/read_slice.toml blocks --corner C`, model on schematic block runs) gave transfer gains of 0.66, 0.54 and 0.70 and worst-case held eyes of 64.1, 57.2 and 64.1 mV at tt, ss and ff, so model_worst_eye fails at ss and the fault is caught there.
- With the 48-fin pair, the 16-fin window drivers and the divider's buffered phases together, the typo's 22 fF still fails at ss, but only just: on a patched copy the blocks bench gave a worst-case held eye of 59.2 mV at ss against 60, and 72.1 and 71.2 mV at tt and ff. The voltage budget's margin falls to -20.7 mV at ss there, so both circuit faults now name model_budget_margin, a row at ss alone, which also spares two blocks runs each in the faults' phase.
- The logic bench's lane parameters were made views that the blocks bench builds, under a [[rebuilt]] entry. On a clean clone the sign-off run reported "there is no file build/lane_parameters/*.toml", because it runs the rebuilt check before the benches. The lane bench now compares the committed parameters of its corner with the ones its own block runs build and prints parameters_current, held by the own row lane_parameters_current, and the rebuilt check stays open in signoff/pending.
- With window_gen's one-NAND win_b and the divider's buffered phases, the blocks bench's transfer run, whose phases still leave through the bench's 3-fin inverters, gives a transfer gain of 0.91 at ss against 1.10 in the integrator bench. The model's held eye at ss is 104.2 mV against the lane's 119.6 mV (12.8 %, within the 20 % of model_agreement). Open.
- The blocks bench then stopped at ss with every wire load doubled ("no single window after the dq change at 0.434 ns"). Its transfer run drove window_gen's phases through the bench's 2-fin and 3-fin inverters into about 90 fins of gates a phase, and took each level's window as the one opening within 2 UI of its change. In that deck with the phases probed (ss, wire = 2, schematic), p0 rose 67.3 ps after its source edge and took 91 ps from 20 to 80 %, and win_b fell 19.9 ps after p0, 87.1 ps after the source. p3 fell 16 ps sooner after its source than p0 rose, so win_b was low for only 63.4 ps, which is where the gain of 0.91 at ss came from. window_gen's 20 ps from phase to win_b was its own, so the bench and not the circuit was at fault. The same run showed a second fault of the bench: the 3-fin inverter that stands in for the controller's 6.4 GHz clock swung lck only from 0.06 to 0.48 V, bias_gen's switched capacitor then left pbias at 0.53 V instead of 0.41 V, and the integrator held 7 mV at +120 mV. The transfer run's phases and the three runs' lck now leave through a copy of the divider's output buffer (readslice.spice.phase_driver, which the integrator bench uses too), each phase carries the lane's loads with the other three window_gen instances, and each level's window is the first to open after its change, with dq checked to change while the window is closed and to hold within 2 mV through it. At ss with wire = 2 the phases rise in 16.3 ps, win_b falls 35.7 ps after the source and is low for 78.6 ps. The ss transfer gain is 1.086 against the integrator bench's 1.102, and the model's held eye on the lane's patterns at ss rose from 102.8 to 125.0 mV, 4.5 % above the lane's 119.6 mV of the earlier sign-off run (`make parameters`, model on schematic block runs).
- bias_gen's current follows lck's edges. With the phases through the buffer at ss and wire = 1, lck through the 3-fin inverter gave a transfer gain of 0.999 and lck through the buffer 1.086 (transfer runs alone, schematic). The lane bench still takes lck through two kit inverters of 2 and 3 fins into the slice's 4 fF lck wire, so its bias at ss is weaker than the blocks bench's. The same drive starved the bias in the blocks bench at ss with every wire load doubled, and the lane was not run there. Open: the lane's lck drive, and bias_gen's dependence on lck's edge.

## Sign-off run time
- The whole sign-off run took about 31 minutes on 8 cores and about 215 CPU minutes with the first slicer, against 30 minutes and about 200 CPU minutes. The lane's four bursts of 184 simulated bits at each corner took about 140 of those CPU minutes.
- The lane bursts then started the strobe at 1.5 ns instead of 2.5 ns and stopped one word after the last compared word, which took the tt lane's four bursts from 2,922 to 2,634 CPU seconds with the first slicer. In the sign-off run with the slicer grown for offset, the tt lane cost 3.98 CPU seconds a simulated bit against 3.74 in that trial, the blocks bench 384 to 403 CPU seconds a corner against 306 at ss before, and the integrator bench about 220 CPU seconds a corner against 100 to 170. The whole run took about 32.5 minutes (spec 1,750 s, faults 197 s).
- The bursts now stop 3 UI after the last compared word leaves the demux at ss (164 UI after the strobe starts), 168 simulated bits a burst. With that, the sign-off run on a clean clone took 1,481 s for the spec check and 364 s for the three faults, about 30.8 minutes, and `.ci/run` took 223 CPU minutes. The faults took 167 s more than the two of the first run, because the second circuit fault runs the blocks bench at three corners. Open. The delay code trained at tt moved from 177 to 68, which also lowers the delay line's power in the tt lane.
- The bursts' time step was at most 1 ps, as in every bench, and in ngspice's output of a tt burst nearly every point was 1 ps from the last, so the step limit and not the truncation error set the run time. A 2 ps limit took a burst from 612 to 361 CPU seconds at tt and moved no held value by more than 0.7 mV at any corner (doc/lane.md). With it the sign-off run on a clean clone took 1,290 s for the spec check and 412 s for the three faults, about 28.4 minutes, and `.ci/run` took 194 CPU minutes. The delay bench, one process of about 450 CPU seconds at each corner, now ends with the lanes, since every bench starts at once and shares the 8 cores.
- A maximum step of 3 ps took burst 0 at tt from 31,108 to 24,610 Newton iterations, but moved a held value by 2.0 mV and the window phase by 0.76 ps against 2 ps, where 2 ps had moved them by at most 0.69 mV and 0.4 ps against 1 ps. The bursts keep 2 ps.
- Starting the strobe and data at 0.5 ns, with rst released at 0.3 ns, moved the held values of the first compared bits by up to 0.73 mV at tt against a start at 1.5 ns, more than the 2 ps step had moved them, while bias_gen was still settling. A start at 0.7 ns moved them by at most 0.57 mV, and bits after the first twenty compared by under 0.11 mV, so the bursts start there.
- Concurrent lane runs with equal iteration counts, the 146-line and the 94-line write driver, took 122 and 126 CPU seconds, because other workers' load moved ngspice's time per iteration by up to 30 % between runs (8.6 to 11.7 ms at tt). Instruction counts under cachegrind, 30.2 and 28.7 million a Newton iteration, show the 4.9 % that the 52 fewer device lines save. CPU comparisons of the bursts now rest on iteration counts and instructions an iteration.
- A relative tolerance of 2e-3 saved only 1.7 % of a tt burst's iterations. 5e-3 saved 6.1 % and moved no held value by more than 0.26 mV, and is the bursts' setting. 1e-2 saved 8.4 % and moved them by 0.30 mV, and was not taken, because it leaves less room for a node that converges slowly.
- The controller's clock into bias_gen was first made a 6.4 GHz sine, squared by its two kit inverters, because a sine sets no breakpoints. It took a tt burst from 34,129 to 31,108 iterations and moved its held values by 0.20 mV, but at ss it moved them by 3.0 mV on every bit and the read energy by 0.3 %: the slower edges shift bias_gen's switched-capacitor current there. The clock is now a pulse with the data's 20 ps edges whose corners fall on the data's, which moved the ss held values by 0.59 mV and the energy by 0.01 %.
- The tt lane run with the committed bench printed 2.60 CPU seconds a simulated bit, where the bench with the sine clock, 5 % fewer iterations, had printed 1.69 forty minutes before: ngspice took 15.8 ms an iteration beside the other workers' runs of that hour against 8.6 ms at the quietest. cpu_seconds_per_bit follows the machine's load more than the bench, so the bench now prints newton_iterations and time_points beside it.
- With the 94-line write driver the ff lane run printed parameters_current = 0: its blocks bench gave a model held eye of 107.3 mV where model/lane_parameters/ff.toml holds 107.4, and the same bench with the previous driver gave the committed file exactly. The disabled driver's output gates now sit behind 2-fin clamps and transmission gates instead of 4-fin inverters, which moves the pad's load slightly at high frequency, though benches/tx_driver.py prints the same 1 GHz capacitance. The parameter files need `make parameters`. Open.
- The bursts were first started from the settling run's last state as `.ic` lines with `uic`. The held nodes did not hold: at the first time point of a tt burst pbias read 0.492 V and nbias 0.172 V where the lines gave 0.434 and 0.439 V, and the held values of the first twenty compared bits came out up to 60 mV below those of the bench that starts from power-up. Without `uic` ngspice solves the operating point with the `.ic` nodes held, and pbias starts at 0.434 V.
- With every node of the settling run held, the channel's included, the burst stopped at its first time point ("Timestep too small; trouble with node dq"): nodes at both ends of a line inductor were held a few microvolts apart, which forces a current through it. Only the nodes inside the slice are held now, and the channel and sources take their idle operating point.
- The settling run's check read a 0.36 mV move of nbias over its last ns at tt, where the bias had moved 0.04 mV. It took means of samples over one lck period, but bias_gen divides lck by two, so its ripple repeats every two periods, and the samples are uneven in time. The check now takes time means over two lck periods.
- A behavioural source's pwl() of time with one point stopped ngspice ("the abscissa of points must be monotonic"), and after its last point it carries on along its last segment (1.73 V at 0.8 ns in a test source of 0.4 V). Each behavioural source now ends with a point 1 s after its last corner, at its last level.
- Gear integration (method=gear) took a short tt burst from 5,545 to 5,567 iterations and moved every window edge 2.07 ps later. It was not taken. ngspice's bypass option changed nothing in the same run.

## bias_gen and lck
- bias_gen's current followed lck's edges. lck fed one phase NAND directly and the other through a 2-fin inverter, and the non-overlap loop took 33 of the 78 ps half period at ss, so the 64-fin switches did not settle the capacitor in either phase. lck from two kit inverters of 2 and 3 fins on 4 fF rose in 41 ps at ss, which cut one phase from 38.5 to 23.0 ps and the tails' current by 10.7 %. With every wire load doubled that lck swung only from 0.06 to 0.48 V, one phase never turned on and the tails carried about 3 uA (probe deck of bias_gen and one tail, schematic). lck now passes a NAND with en (4 fins of load), a flip-flop divides it by two on its falling edges, and two 50 fF capacitors take turns, each with at least 89 ps to settle at ss. The two drives now give the same current within 0.04 % at tt, ss and ff and at ss with wire = 2 (doc/integrator.md, lck drive). This closes bias_gen's part of the open lck note above. The lane bench's lck drive is unchanged.
- The divider's first stage floats while its clock is held, and with a one-σ shift on the flip-flop's output PMOS the sensitivity bench found no operating point (singular at the phase NANDs). A 1-fin NMOS on en_b now holds the first stage low while en is low.

## Calibration switch and vref
- With cal_switch closed and vref_gen's 10 kohm pair alone (the 2 kohm pair's switches held open, 1 pF), vref at the first vote lay 2.01 mV below vddq/2 at ss and 2.68 mV at ff_hot_low, and 0.19 mV at tt (benches/calibration.py, schematic). The line's charge had long settled by then. The error is the pad's leakage, mostly the disabled write driver's pull-down, flowing into vref through the switch. vref_gen now switches a 2 kohm pair onto vref while cal is high, which leaves 0.32 and 0.46 mV (doc/calibration.md).
- Smaller switches in that pair raised the error, because both carry the pair's current and the lower one conducts better by its own drop. With 64 rvt fins each the error at ss was 0.67 mV, with 4 kohm resistors and 96 rvt fins 0.50 mV at ss and 0.75 mV at ff_hot_low, against 0.32 and 0.46 mV with 2 kohm and 192 fins (same bench on trial copies of vref_gen).
- With the 2 kohm pair and 1 pF, the blocks bench at tt stopped on its pulse run: "the victim record ends -0.710 mV from its start, beyond the 0.5 mV that the detrend may remove" (`signoff sim signoff/read_slice.toml blocks --corner tt`). The run starts from 0 V with vref set to vddq/2 by .ic, and the charge of the devices on vref is not set with it, so vref started about 3 mV lower with the pair's 384 fins on it and drifted back over the records (-1.4 mV with the 10 kohm pair alone). The same device charge, about 7 fC, comes off the switches' channels into vref when cal falls. The decoupling is now 3 pF. On a trial pulse deck at ff, the corner with the smallest capacitance, 2 pF left a drift of -0.499 mV and 3 pF -0.274 mV, and the blocks bench now runs at tt, ss and ff.
- The calibration bench first listed only cal_switch and vref_gen as its cells, and under signoff its deck found no tx_driver ("unknown subckt"). It now lists tx_driver, which loads the pad.

## Trim DAC
- The first DAC put an lvt NMOS code switch of 1 to 4 fins in series with each source and an lvt NMOS sign switch. At full current those switches had about 0.28 V of gate drive, the most significant source sat 0.03 to 0.1 V below vdd, and code 31 gave 33.6 mV at tt where code 15 gave 28.5 mV (probe run on the integrator bench's deck). slvt sign switches, slvt PMOS window switches, which hold the side near 0.3 V, and code switches of 2 to 32 fins give the sources 0.25 V at ss.
- With slvt code switches and no path for an off bit's current, an off source rose to vdd and its code switch leaked into sum, which reached the chosen output in each window. Each bit now has a PMOS that takes its current to vss while it is off, and lvt code switches.
- A code held for one window after code 0 or a sign change read low: code +1 after code 0 gave 1.24 mV and then 2.25 mV in the next window at tt, because at code 0 sum and the side fall towards 0 V and one step's current, about 1.1 uA, recharges about 5 fF to 0.25 V. A window at code 0 after code 1 read 1.30, 0.63, 0.41 and 0.31 mV in turn, the charge that sum held. The blocks bench reads code 0 on the transfer level at 0 V, where the DAC has sat at code 0 since power-up, holds +1 and -31 for three windows, and fails when the last two differ by more than a tenth of a step. Open in the circuit: a search that leaves code 0 should wait about 1 ns.
- With each code held for one window and changed 1 UI before it, the steps alternated with bit 0: 1.97, 3.37, 1.82 and 2.90 mV from code -1 to -5 at tt, and 1.40 mV from -16 to -15 against 3.97 mV from -15 to -14. The code changes now come 2 UI before the window, right after the decision on the window before, and the steps at tt lie between 2.09 and 2.95 mV with no alternation (doc/calibration.md, Results).
- The sources copy the tails' density and run in weak inversion, so one σ (30 mV/√fins) moves the 2 + 3-fin step's current by 28 % at tt, and the σ of the step error at the 15 to 16 carry is about 1.7 steps at tt and 1.1 at ss, against under half a step. A σ of a quarter of a step needs stacks about 14 devices long, about 90 device lines a DAC. benches/trim_mismatch.py confirms the spread over 200 draws (doc/calibration.md, Mismatch). Open: the offset bench draws the DAC's devices and judges the trimmed offset.
- Open: after the merge of the calibration switch, the blocks bench's transfer run read code 0 about 0.7 mV above the middle of codes -1 and +1 at tt, ss and ff (sign-off run of e1d1691), against near that middle on branch trim. Code 0 is read on the 0 V level before the sweep, and vref_gen now has 3 pF and a switched pair whose charge its .ic does not set, so vref may still move between the two. The largest and smallest steps then sit next to code 0 (3.63 and 1.57 mV at their worst), within the trim rows, but the figure is not the DAC's own. Reading code 0 inside the sweep, after a settling window, would remove it.

## Offset bench
- The first controller drove one 48-bit output vector, and the transient stalled at 0 s whenever a bit in the middle of it was high at the start (ngspice 45's d_cosim under Icarus. A constant with only the top or bottom 12 bits high ran). One 12-bit output port a path fixed it.
- The bench's replay of the search counted a step's windows only once, so it expected code 0 where the pins held 16, and the check of every window's pins against the replay stopped the run. The count now restarts at every step.
- The first staircase step was decided in the first window after the look at the next code up, where the DAC had not settled: after code 4 to 3 the held value was 1.25 mV off the settled line at tt, and four after-trim offsets at tt lay more than 0.5 mV outside their bracket, the largest by 1.44 mV (52415ae). The staircase's first step now waits one window (eae9469), and none lay outside at tt or ss.
- At ff (0 °C) seed 11008's operating point failed with `.option noopiter`, bias_gen's levels held by .ic and the supplies steady: gmin stepping ended in NaN. Without noopiter source stepping found it, and pbias moved by 5.4 mV towards this seed's own level over the first 1.2 ns. A .nodeset of the same levels let the operating point land 190 mV away on pbias, and uic started every other node at 0 V.
- Without noopiter, seed 11010's operating point failed at ff in turn, and with noopiter too. `.option rshunt=1e12` (1 Tohm from every node to ground, under 1 pA) found the operating points of seeds 11008 and 11010 at ff and of seed 11000 at tt and ss.

## Logic bench with the measured trim step
- With the trim step measured on the trim DAC (3.076 mV at ss and 2.152 mV at ff, against the 4 mV target before), the case offset_draws failed on three of its 192 paths: 3.21 mV left at ss and 2.22 and 2.31 mV at ff, each a little more than one step. Each path's offset lay within 0.2 mV of a code's edge, where the stand-in's 1 mV noise decides the votes, and the search stopped one code short. The case's bound of one step held only for noiseless votes. It is now one step and the 3 mV (three σ of the noise) already used at the largest trim, and tests/test_logic.py checks the new edge with residuals on both sides of it.
