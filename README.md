# tavintegrating_read_slice

tavintegrating_read_slice is the controller end of one DQ bit of an HBM-style DRAM interface. It receives 12.8 Gb/s read data (UI 78.1 ps) and the forwarded 6.4 GHz read strobe over a 4 mm silicon-interposer line, on ASAP7 at 0.7 V. It is a pre-layout design: every block is a hand-written SPICE subcircuit of ASAP7 transistors with ideal resistors and capacitors scaled over the corners.

The receiver is four interleaved integrate-and-dump matched filters, after "A CMOS Interface Circuit for Detection of 1.2Gb/s RZ Data" (the matched filter and its integrate, hold and dump phases). Each path integrates the pad voltage against VREF for exactly one UI, over a window formed by two overlapping quadrature phases. It then holds for one UI while its StrongARM slicer decides, and dumps. Quarter-rate clocking gives each path that hold time without return-to-zero data. The quadrature 3.2 GHz phases come from the strobe through a strobe receiver, a delay line with switched MOS-gate loads and a master-slave divider.

```
 DRAM bench (40 ohm, PRBS)             read slice
 aggressors ─┐
 dq driver ──┼═ 4 mm coupled RLGC ═► dq pad ─┬─► integrator x4 ─► slicer x4 ─► retimer ─► demux 1:2 ─► rx0..rx7 @ 1.6 GHz
 aggressors ─┘   (150 fF each end)          └─ tx_driver (high-Z on read)            vref_gen, bias_gen
 rdqs_t/c ══ 4 mm lines ════════════════► strobe_rx ─► delay_line ─► divider ─► window_gen x4 (p0..p3, 3.2 GHz)
```

## Results

Every figure below comes from the schematic (no block is drawn yet) and names the bench that made it. The lane figures are from `benches/lane.py` at each corner (`make lane CORNER=...`), the delay line's from `benches/delay.py` and the integrator's from `benches/integrator.py`. The lane compares 512 bits of PRBS7, four periods, so it shows that the lane works and proves no low error rate.

| lane (benches/lane.py) | tt | ss | ff | limit of the specification |
|---|---|---|---|---|
| bit errors, PRBS7 with both aggressors switching | 0 | 0 | 0 | 0 |
| bits compared | 512 | 512 | 512 | at least 508 |
| held integrator eye height, worst path | 96.1 mV | 63.8 mV | 115.7 mV | at least 60 mV at ss |
| eye width at the pad | 0.940 UI | 0.939 UI | 0.940 UI | at least 0.6 UI at ss |
| read energy, clock buffers included | 0.086 pJ/bit | 0.068 pJ/bit | 0.092 pJ/bit | read plus write at most 1.5 pJ/bit at tt |
| delay code (fixed, doc/lane.md) | 116 | 94 | 65 | |
| window phase against the bits | -0.006 UI | -0.020 UI | -0.005 UI | |
| CPU time a simulated bit | 4.10 s | 3.92 s | 4.33 s | |

doc/held_eye_tt.png shows the held outputs of the four paths at their decisions in the tt lane run (`python3 benches/lane.py --plot doc/held_eye_tt.png`).

| delay line (benches/delay.py) | tt | ss | ff | limit |
|---|---|---|---|---|
| largest step | 1.19 ps | 1.49 ps | 1.92 ps | at most 2.5 ps |
| monotonic | yes | yes | yes | yes |
| range, code 255 less code 0 | 158.1 ps | 222.6 ps | 133.5 ps | at least 94 ps |
| delay at code 0 | 117.9 ps | 165.9 ps | 88.2 ps | |
| duty error of the pair | 0.74 ps | -11.0 ps | 1.08 ps | under 1 ps (architecture) |

| integrator (benches/integrator.py) | tt | ss | ff | target of the architecture |
|---|---|---|---|---|
| gain | 0.81 | 0.70 | 0.87 | 1.3 to 3 |
| held difference at 200 mV | 138.5 mV | 116.8 mV | 156.2 mV | |
| deviation from linear at 200 mV | 14.5 % | 16.7 % | 9.9 % | within 10 % at tt |
| on-side saturation margin, dq at 0 V | -11.9 mV | -56.9 mV | -14.3 mV | at least 0 at ff |

The rows that are not met yet, and every block and fault of the specification that is not built yet, are listed in signoff/pending with their reasons, and `make test` prints that list. The largest open items are the integrator's gain and headroom (doc/design_review.rst, S2), the delay line's duty error at ss and its half-rate mode, and the model, logic, write path and mismatch bench, which are not built yet.

The lane costs about 4.1 CPU seconds a simulated bit at tt on this machine, four times the planning figure of one second, so a lane run of 587 bits takes about 40 CPU minutes a corner. The three corners run side by side, and the lane sets the length of the sign-off run: `.ci/run` on a clean clone took 45 minutes on 8 cores, 2,684 s of it in the spec check, and ended with SIGNOFF OPEN.

## Using it

The project needs these tools on the machine: ngspice 45 with the ASAP7 kit under $PDK_ROOT (BSIM-CMG through OSDI), Python 3.11 with the packages of requirements.txt, GNU make, and `signoff`, the sign-off command of this workplace. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands do everything on a fresh machine:

| command | what it does |
|---|---|
| `make lane` | installs the Python packages, regenerates the channel netlist and runs the transistor lane at tt, printing the bits compared and the errors (`make lane CORNER=ss` for another corner) |
| `make test` | the same set-up, then pytest on the measurement code, channel and sizing tests, then `signoff run signoff/read_slice.toml` |

Other targets: `make delay` (the delay line over every code at one corner) and `make tables` (the sizing tables). Each block bench also runs alone, for example `SIGNOFF_CORNER=ss python3 benches/integrator.py`.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one leaf block a file, and read_slice.sp, which wires them (doc/blocks.md gives the ports and the path timing) |
| channel/ | the interposer model and its generator (doc/channel.md) |
| benches/ | the lane bench and the block benches, each a Python script that writes and runs ngspice decks |
| readslice/ | the ngspice runner, PRBS generators, DRAM bench sources and measurement code |
| sizing/ | gm/ID and inverter delay tables of the kit, with their generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | block notes, the design review and the design failures |
| tests/ | pytest tests, with inputs written by the project in tests/cases/ |
