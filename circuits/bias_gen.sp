* bias_gen: constant-gm core on a switched-capacitor resistor, with start-up
*
* pcore's device and the ratio-4 device on the switched capacitor set the reference's gm to
* about 1.2 times fclk times cswitched. The reference runs at the input pair's current density
* and flavour, so the pair's gm follows it and the gain follows cswitched over the
* integrating capacitance. A second branch copies the current into a diode at the
* tails' density, which makes pbias. lck is the controller's free-running 6.4 GHz clock.
.subckt bias_gen vdd vss en lck pbias nbias

* enable inverter
nenbp en_b en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nenbn en_b en vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* non-overlapping phases from lck, active low
* each NAND waits for the other phase's buffered output, so the switches never conduct together
nlckp lck_b lck vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nlckn lck_b lck vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nnanda_pa nanda lck vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nnanda_pb nanda phaseb_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nnanda_na nanda lck nanda_stack vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nnanda_nb nanda_stack phaseb_b vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nbuffera_p buffera nanda vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nbuffera_n buffera nanda vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nphasea_p phasea_b buffera vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ drives the 32-fin switch in about 10 ps
nphasea_n phasea_b buffera vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nnandb_pa nandb lck_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nnandb_pb nandb phasea_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nnandb_na nandb lck_b nandb_stack vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nnandb_nb nandb_stack phasea_b vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nbufferb_p bufferb nandb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nbufferb_n bufferb nandb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nphaseb_p phaseb_b bufferb vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nphaseb_n phaseb_b bufferb vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07

* switched-capacitor resistor from degen to vdd, 6 kohm at tt
nswitcha switched phasea_b degen vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06  $ settles within a phase at ss, 6 fins left 40 % of the charge
nswitchb switched phaseb_b vdd vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
cswitched switched vdd {26f*cscale}
chold degen vdd {60f*cscale}  $ ripple under 10 mV on a 45 mV drop

* core, about 8 uA a branch at tt
npreference pcore pcore vdd vdd pmos_rvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07  $ single rvt gates at the pair density, whose gm it sets
npratio nbias pcore degen vdd pmos_rvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06  $ ratio 4
nndiode_source_end ndiode_mid nbias vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=1.22e-07 pdej=6.1e-08  $ one fin keeps nbias above the start-up threshold at ss
nndiode_drain_end nbias nbias ndiode_mid vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=6.1e-08 pdej=1.22e-07
nnmirror_source_end nmirror_mid nbias vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=1.22e-07 pdej=6.1e-08
nnmirror_drain_end pcore nbias nmirror_mid vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=6.1e-08 pdej=1.22e-07

* tail reference: pbias diode at the tails' density, a quarter of each tail
nnbranch_source_end nbranch_mid nbias vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=1.22e-07 pdej=6.1e-08
nnbranch_drain_end pbias nbias nbranch_mid vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=6.1e-08 pdej=1.22e-07
npdiode_source_end pdiode_mid pbias vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=7.344e-15 psej=9.32e-07 pdej=4.66e-07
npdiode_drain_end pbias pbias pdiode_mid vdd pmos_lvt l=20n nfin=16 asej=7.344e-15 adej=1.469e-14 psej=4.66e-07 pdej=9.32e-07

* disabled state
npoff pcore en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
npbiasoff pbias en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nnoff nbias en_b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* start-up, on only while nbias is low
nsupen supmid en_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nsupp_source_end supp_mid nbias supmid vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=1.22e-07 pdej=6.1e-08  $ weak, so sup falls once nbias passes about 0.27 V
nsupp_drain_end sup nbias supp_mid vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=6.1e-08 pdej=1.22e-07
nsupn sup nbias vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07  $ one lvt fin: 4 slvt fins let go at 0.17 V, with the core still near 10 nA after a ramp
nsupoff sup en_b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nkick pcore sup vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* filters
* pcore's capacitor is the loop's dominant pole: without it the hold capacitor on degen
* made the core oscillate near 0.4 GHz
cfiltercore vdd pcore {40f*cscale}
cfilter vdd pbias {20f*cscale}

* wire loads
cw_en_b en_b vss {0.15f*wire*cscale}
cw_lck_b lck_b vss {0.15f*wire*cscale}
cw_nanda nanda vss {0.15f*wire*cscale}
cw_nanda_stack nanda_stack vss {0.15f*wire*cscale}
cw_buffera buffera vss {0.15f*wire*cscale}
cw_phasea_b phasea_b vss {0.15f*wire*cscale}
cw_nandb nandb vss {0.15f*wire*cscale}
cw_nandb_stack nandb_stack vss {0.15f*wire*cscale}
cw_bufferb bufferb vss {0.15f*wire*cscale}
cw_phaseb_b phaseb_b vss {0.15f*wire*cscale}
cw_switched switched vss {0.15f*wire*cscale}
cw_degen degen vss {0.15f*wire*cscale}
cw_pcore pcore vss {0.15f*wire*cscale}
cw_ndiode_mid ndiode_mid vss {0.15f*wire*cscale}
cw_nmirror_mid nmirror_mid vss {0.15f*wire*cscale}
cw_nbranch_mid nbranch_mid vss {0.15f*wire*cscale}
cw_pdiode_mid pdiode_mid vss {0.15f*wire*cscale}
cw_supp_mid supp_mid vss {0.15f*wire*cscale}
cw_supmid supmid vss {0.15f*wire*cscale}
cw_sup sup vss {0.15f*wire*cscale}
cw_pbias pbias vss {0.15f*wire*cscale}
cw_nbias nbias vss {0.15f*wire*cscale}
.ends bias_gen
