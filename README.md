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

RESULTS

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
