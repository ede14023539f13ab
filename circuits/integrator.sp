* integrator: PMOS current-integrating matched filter with drain steering, hold and dump
*
* The pair and its common tail conduct all the time. During the window (win_b low) the
* steering switches pass the pair's drain currents to outp and outn; outside it the sink
* switches take them to vss. The tail node and the sources therefore never switch.
* dq above vref takes current from outn, so outp less outn follows dq less vref.
* The tail mirrors bias_gen's pbias, whose core holds the pair's gm to a switched capacitor.
.subckt integrator vdd vss dq vref win_b dump half pbias outp outn

* window drive: win opens the steering switches, hold closes the sink switches one gate later
nwindowp win win_b vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07  $ 16 fins for mismatch, drives 24 fins of steering gates
nwindown win win_b vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nholdp hold win vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07  $ break before make at the window end, 4 fins for mismatch
nholdn hold win vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* common tail, the size of bias_gen's pbias diode
ntail_source_end tail_mid pbias vdd vdd pmos_lvt l=20n nfin=64 asej=5.875e-14 adej=2.938e-14 psej=3.524e-06 pdej=1.762e-06  $ 85 mV of margin at ss and 65 mV with vddq high, dq at vref + 190 mV
ntail_drain_end tail pbias tail_mid vdd pmos_lvt l=20n nfin=64 asej=2.938e-14 adej=5.875e-14 psej=1.762e-06 pdej=3.524e-06

* input pair
ninputdq ddq dq tail vdd pmos_rvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=2.66e-06 pdej=2.66e-06  $ rvt lifts the tail node for on-side headroom, 48 fins for gm/ID and offset
ninputref dref vref tail vdd pmos_rvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=2.66e-06 pdej=2.66e-06

* The tail node follows the lower of dq and vref, and the tail current alone would take most
* of a UI to lift it after a 0. This charge from dq lifts it with dq.
cfeed dq tail {4f*cscale}  $ 4 fF: history at ff 6.6 mV, 11.4 mV with 2 fF on the 48-fin pair

* drain steering: outputs during the window, sink otherwise
nsteerdq outn win ddq vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07  $ under 20 mV drop at the full tail current
nsteerref outp win dref vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07
nsinkdq ddq hold vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nsinkref dref hold vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07

* integrating capacitance
* The ideal part follows cscale like bias_gen's switched capacitor, and the inverted NMOS gate
* follows the process and temperature like the pair's gm/ID. Half of each holds the gain
* within 1.3 to 1 over the corners and crossings, where either alone spreads it 1.5 to 1.
cintp outp vss {8f*cscale}
cintn outn vss {8f*cscale}
ncapp_source_end capp_mid vdd outp vss nmos_slvt l=20n nfin=60 asej=5.508e-14 adej=2.754e-14 psej=3.308e-06 pdej=1.654e-06  $ about 8 fF of gate at tt, a stack shares one diffusion
ncapp_drain_end outp vdd capp_mid vss nmos_slvt l=20n nfin=60 asej=2.754e-14 adej=5.508e-14 psej=1.654e-06 pdej=3.308e-06
ncapn_source_end capn_mid vdd outn vss nmos_slvt l=20n nfin=60 asej=5.508e-14 adej=2.754e-14 psej=3.308e-06 pdej=1.654e-06
ncapn_drain_end outn vdd capn_mid vss nmos_slvt l=20n nfin=60 asej=2.754e-14 adej=5.508e-14 psej=1.654e-06 pdej=3.308e-06

* dump
ndumpp outp dump vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07  $ under 1 % of the held value left at ss, 6 fins left 13 %
ndumpn outn dump vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07

* half rate capacitance, equal to the ideal part
nhalfp outp half halfp vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
nhalfn outn half halfn vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
chalfp halfp vss {8f*cscale}
chalfn halfn vss {8f*cscale}

* idle half rate plates held at 0 V, a floating node leaves the operating point singular
nhalfinvp half_b half vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhalfinvn half_b half vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nkeepp halfp half_b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nkeepn halfn half_b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* wire loads
cw_win win vss {0.15f*wire*cscale}
cw_hold hold vss {0.15f*wire*cscale}
cw_tail_mid tail_mid vss {0.15f*wire*cscale}
cw_tail tail vss {0.15f*wire*cscale}
cw_ddq ddq vss {0.15f*wire*cscale}
cw_dref dref vss {0.15f*wire*cscale}
cw_capp_mid capp_mid vss {0.15f*wire*cscale}
cw_capn_mid capn_mid vss {0.15f*wire*cscale}
cw_half_b half_b vss {0.15f*wire*cscale}
cw_halfp halfp vss {0.15f*wire*cscale}
cw_halfn halfn vss {0.15f*wire*cscale}
cw_outp outp vss {0.15f*wire*cscale}
cw_outn outn vss {0.15f*wire*cscale}
.ends integrator
