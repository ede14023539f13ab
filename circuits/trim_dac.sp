* trim_dac: signed current DAC on the integrator outputs, biased from the tail's pbias
*
* Five binary current sources are stacks of two at pbias, as the integrator's tail is, so the
* DAC current follows the tail current and the input-referred step, current over the pair's
* gm, follows the gain. A code switch passes a bit's current to sum, and an off bit's current
* goes to vss, so every source always carries its current. The sign switches take sum to one
* side, where two PMOS with joined sources steer it into the output while win_b is low and
* into vss otherwise, so sum and the sources keep one level in and out of the window. Both
* outputs carry the same switch whatever the sign. sign low raises outp less outn, as dq
* above vref does. Settling after a code change: doc/calibration.md.
.subckt trim_dac vdd vss pbias win_b sign code0 code1 code2 code3 code4 outp outn

* window and sign complements
nwinp win win_b vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07  $ drives the two 8-fin off switches
nwinn win win_b vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
nsignp sign_b sign vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07  $ static
nsignn sign_b sign vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* binary sources: 2 + 3 fins a step, about 1.1 uA at tt. One sigma of each device moves the
* step 28 % at tt (tail's density, weak inversion), so the 15 to 16 carry's step error has a
* sigma of about 1.7 steps at tt and 1.1 at ss (doc/calibration.md, Mismatch)
nsource0_source_end source0_mid pbias vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.76e-07 pdej=8.8e-08  $ one step
nsource0_drain_end source0 pbias source0_mid vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nsource1_source_end source1_mid pbias vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=2.84e-07 pdej=1.42e-07
nsource1_drain_end source1 pbias source1_mid vdd pmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=1.96e-07 pdej=3.92e-07
nsource2_source_end source2_mid pbias vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=3.672e-15 psej=5e-07 pdej=2.5e-07
nsource2_drain_end source2 pbias source2_mid vdd pmos_lvt l=20n nfin=12 asej=5.508e-15 adej=1.102e-14 psej=3.58e-07 pdej=7.16e-07
nsource3_source_end source3_mid pbias vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=7.344e-15 psej=9.32e-07 pdej=4.66e-07
nsource3_drain_end source3 pbias source3_mid vdd pmos_lvt l=20n nfin=24 asej=1.102e-14 adej=2.203e-14 psej=6.82e-07 pdej=1.364e-06
nsource4_source_end source4_mid pbias vdd vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=1.469e-14 psej=1.796e-06 pdej=8.98e-07  $ 16 steps, 48 fins at the drain end, where the mismatch counts most
nsource4_drain_end source4 pbias source4_mid vdd pmos_lvt l=20n nfin=48 asej=2.203e-14 adej=4.406e-14 psej=1.33e-06 pdej=2.66e-06

* code switches to sum, and off bits to vss
ncode0 source0 code0 sum vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ under 0.1 V at full current and ss, so the sources stay saturated
ndump0 vss code0 source0 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07  $ holds an off source near its on level
ncode1 source1 code1 sum vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
ndump1 vss code1 source1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ncode2 source2 code2 sum vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
ndump2 vss code2 source2 vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
ncode3 source3 code3 sum vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
ndump3 vss code3 source3 vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
ncode4 source4 code4 sum vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06  $ largest, 25 uA at ss
ndump4 vss code4 source4 vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07

* sign switches
nsign_plus sum sign_b side_p vss nmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07  $ keeps sum within 50 mV of the side at 50 uA
nsign_minus sum sign side_n vss nmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07

* window steering, joined sources on each side
nonp outp win_b side_p vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07  $ slvt keeps the side near 0.3 V at full current, 8 fins on each output
noffp vss win side_p vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07  $ the on switch's twin, so the side keeps its level
nonn outn win_b side_n vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
noffn vss win side_n vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07

* wire loads
cw_win win vss {0.15f*wire*cscale}
cw_sign_b sign_b vss {0.15f*wire*cscale}
cw_source0_mid source0_mid vss {0.15f*wire*cscale}
cw_source1_mid source1_mid vss {0.15f*wire*cscale}
cw_source2_mid source2_mid vss {0.15f*wire*cscale}
cw_source3_mid source3_mid vss {0.15f*wire*cscale}
cw_source4_mid source4_mid vss {0.15f*wire*cscale}
cw_source0 source0 vss {0.15f*wire*cscale}
cw_source1 source1 vss {0.15f*wire*cscale}
cw_source2 source2 vss {0.15f*wire*cscale}
cw_source3 source3 vss {0.15f*wire*cscale}
cw_source4 source4 vss {0.15f*wire*cscale}
cw_sum sum vss {0.15f*wire*cscale}
cw_side_p side_p vss {0.15f*wire*cscale}
cw_side_n side_n vss {0.15f*wire*cscale}
.ends trim_dac
