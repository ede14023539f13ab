# Sizing tables

sizing/sweep.py simulates single ASAP7 fins and lvt inverters in ngspice at one corner and writes the tables in sizing/tables/ that the circuits cite beside their device sizes. Every table starts with comment lines: the first says that sweep.py generated it and that it must not be edited by hand, and the others give the corner and the conditions. Tables of the tt corner have plain names. The ss and ff tables carry the corner in their names, such as gmid_nmos_lvt_ss.csv.

| table | contents |
|---|---|
| gmid_nmos_lvt, gmid_pmos_lvt, gmid_nmos_slvt, gmid_pmos_slvt | one fin, l = 20 nm, \|Vds\| = 0.35 V, source and bulk together, \|Vgs\| from 0 to 0.7 V in 10 mV steps |
| inverter_delay | lvt inverter of 1, 2 and 4 fins (pmos and nmos equal) against a load of 0.5 fF to 20 fF |

## Device tables

The columns are \|Vgs\| (vgs_v), drain current per fin (id_ua), gm (gm_us), gds (gds_us), gm/ID (gm_over_id_per_v), intrinsic gain gm/gds (gain), transit frequency gm/(2π Cgg) (ft_ghz), \|Vth\| (vth_v) and \|Vgs\| less \|Vth\| (overdrive_v). Values of pmos are magnitudes. The grid runs to 0.7 V at every corner, above the ss supply of 0.665 V.

The drain current is the drain source's branch current, checked against the model's ids within 1 %. gm, gds, Cgg and Vth are operating-point outputs of the BSIM-CMG OSDI instance, saved at each DC point as `@nm0[gm]`, `@nm0[gds]`, `@nm0[cgg]` and `@nm0[vth]`. Cgg is the total gate capacitance, intrinsic plus overlap and fringe. These outputs were checked at tt. gm agrees with the numerical derivative of the swept current within 2.4 % for all four flavours between 0.05 V and 0.65 V, which is the error of a 10 mV central difference. For nmos_lvt and pmos_lvt at 0.44 V, Cgg agrees with the ac gate current at 1 GHz within 1e-7 and gds with a 20 mV drain step within 0.1 %. The model's Vth depends on Vds but not on Vgs, so vth_v is constant along a table.

## Inverter table

Each inverter under test is driven by an equal inverter, which a third equal inverter drives from a 20 ps edge through 300 ohm, so the input edge is that of a real inverter. The driver's output carries a wire load of 0.15 fF times wire and cscale. load_ff is the actual capacitance on the output and is not scaled by cscale, so look up an ideal capacitor of the circuits at its value times cscale. delay_rise is the input falling to the output rising, delay_fall the input rising to the output falling, both at 50 % of vdd. delay_mean is their mean. Transitions are 20 % to 80 %, and input_transition is the mean of the input's two edges.

## Regenerating

```
python3 sizing/sweep.py                      # tt
SIGNOFF_CORNER=ss python3 sizing/sweep.py
SIGNOFF_CORNER=ff python3 sizing/sweep.py
```

Each corner takes about 20 CPU seconds and writes its run folder under build/sizing/. tests/test_sizing.py runs a fresh small sweep at tt and checks it against known properties and independent runs.

## Figures

| figure | tt | ss | ff |
|---|---|---|---|
| nmos_lvt current at \|Vgs\| = 0.7 V, µA per fin | 37.7 | 28.5 | 48.5 |
| pmos_lvt current at \|Vgs\| = 0.7 V, µA per fin | 30.2 | 21.3 | 40.2 |
| nmos_lvt \|Vth\|, V | 0.290 | 0.285 | 0.292 |
| pmos_lvt \|Vth\|, V | 0.260 | 0.219 | 0.276 |
| lvt inverter, 1 fin, 1 fF, mean delay, ps | 12.1 | 17.5 | 8.9 |
| lvt inverter, 2 fins, 5 fF, mean delay, ps | 25.6 | 36.6 | 18.8 |
| lvt inverter, 4 fins, 20 fF, mean delay, ps | 48.5 | 69.5 | 35.5 |
