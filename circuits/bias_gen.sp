* bias_gen: constant-gm core on a switched-capacitor resistor, with start-up
*
* pcore's device and the ratio-4 device on the switched capacitor set the reference's gm in
* proportion to fclk times cswitched. The reference has the input pair's flavour at half its
* current density, so the pair's gm follows it and the gain follows cswitched over the
* integrating capacitance. A second branch copies the current into a diode of the tail's
* size, which makes pbias. lck is the controller's free-running 6.4 GHz clock.
* lck is divided by two, and two switched capacitors take turns on degen, one per lck period.
* Each then has a whole lck period less the non-overlap to settle, and the charge per period
* depends neither on lck's duty cycle nor on its edges, only on its rising edges' spacing.
* The devices that set the tails' current are sized for mismatch (benches/bias_sensitivity.py).
.subckt bias_gen vdd vss en lck pbias nbias

* enable inverter
nenbp en_b en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nenbn en_b en vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* lck input: a NAND with en squares lck and stops it while en is low
nlck_p lck_b lck vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ 2 fins: lck's load is this NAND's 2 p and 2 n fins
nlck_enable_p lck_b en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ as lck's side
nlck_n lck_b lck lck_stack vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.76e-07  $ 2 fins in a stack: squares a 0.06 to 0.49 V lck at ss with every wire doubled
nlck_enable_n lck_stack en vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.76e-07 pdej=8.8e-08  $ as lck's side

* divide by two on lck_b's rising edge, a true single-phase clock flip-flop fed back
ntoggle_first_up toggle_first_stack toggle vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.76e-07 pdej=8.8e-08  $ 2 fins in a stack against the 1-fin pull-down
ntoggle_first_clock toggle_first lck_b toggle_first_stack vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.76e-07  $ the stack's other half
ntoggle_first_down toggle_first toggle vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07  $ 1 fin: writes the first stage while lck_b is low
ntoggle_hold toggle_first en_b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07  $ holds the flip-flop while en is low, which defines the operating point
ntoggle_second_clock toggle_second lck_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07  $ 1-fin precharge
ntoggle_second_down toggle_second toggle_first toggle_second_stack vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.76e-07  $ 2 fins in a stack: evaluates within 15 ps of lck_b at ss
ntoggle_second_foot toggle_second_stack lck_b vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.76e-07 pdej=8.8e-08  $ the stack's other half
ntoggle_up toggle toggle_second vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ 2 fins: toggle drives 11 fins of gates, its edges within 30 ps of lck_b at ss
ntoggle_clock toggle lck_b toggle_stack vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.76e-07  $ 2 fins in a stack: toggle falls within 20 ps of lck_b at ss
ntoggle_down toggle_stack toggle_second vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.76e-07 pdej=8.8e-08  $ the stack's other half
ntoggle_b_p toggle_b toggle vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ 2 fins: the other NAND's 4 fins
ntoggle_b_n toggle_b toggle vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ as its p side

* non-overlapping phases from toggle, active low
* each NAND waits for the other phase's buffered output, so the switches never conduct together
nnanda_pa nanda toggle vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nnanda_pb nanda phaseb_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nnanda_na nanda toggle nanda_stack vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nnanda_nb nanda_stack phaseb_b vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nbuffera_p buffera nanda vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ drives the 12-fin stage
nbuffera_n buffera nanda vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nphasea_p phasea_b buffera vdd vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07  $ 128 fins of switches: edges set only the 37 ps of non-overlap at ss
nphasea_n phasea_b buffera vss vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07
nnandb_pa nandb toggle_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nnandb_pb nandb phasea_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nnandb_na nandb toggle_b nandb_stack vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nnandb_nb nandb_stack phasea_b vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nbufferb_p bufferb nandb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nbufferb_n bufferb nandb vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nphaseb_p phaseb_b bufferb vdd vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07
nphaseb_n phaseb_b bufferb vss vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07

* switched-capacitor resistor from degen to vdd: two capacitors take turns
nswitch_first_degen switched_first phasea_b degen vdd pmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06  $ 64 fins: each capacitor settles in the 89 ps of its shortest phase at ss
nswitch_first_supply switched_first phaseb_b vdd vdd pmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06  $ as the degen side
nswitch_second_degen switched_second phaseb_b degen vdd pmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06  $ as the first capacitor's
nswitch_second_supply switched_second phasea_b vdd vdd pmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06  $ as the first capacitor's
cswitched_first switched_first vdd {50f*cscale}  $ settled, the ss current of the single 60 fF capacitor on a buffered lck
cswitched_second switched_second vdd {50f*cscale}
chold degen vdd {130f*cscale}  $ unchanged, 2.6 times each capacitor

* core, about 20 uA a branch at ss
npreference pcore pcore vdd vdd pmos_rvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=5.252e-06 pdej=5.252e-06  $ the pair's flavour, 96 fins for 3.1 mV of sigma
npratio nbias pcore degen vdd pmos_rvt l=20n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.08e-05 pdej=2.08e-05  $ ratio 4
nndiode_1 ndiode_mid1 nbias vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=3.672e-15 psej=5e-07 pdej=2.5e-07  $ 8 gates of 8 fins: nbias of the 1-fin pair at twice the current, a quarter of its sigma
nndiode_2 ndiode_mid2 nbias ndiode_mid1 vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=2.5e-07 pdej=2.5e-07
nndiode_3 ndiode_mid3 nbias ndiode_mid2 vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=2.5e-07 pdej=2.5e-07
nndiode_4 ndiode_mid4 nbias ndiode_mid3 vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=2.5e-07 pdej=2.5e-07
nndiode_5 ndiode_mid5 nbias ndiode_mid4 vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=2.5e-07 pdej=2.5e-07
nndiode_6 ndiode_mid6 nbias ndiode_mid5 vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=2.5e-07 pdej=2.5e-07
nndiode_7 ndiode_mid7 nbias ndiode_mid6 vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=2.5e-07 pdej=2.5e-07
nndiode_8 nbias nbias ndiode_mid7 vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=2.5e-07 pdej=5e-07
nnmirror_1 nmirror_mid1 nbias vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=3.672e-15 psej=5e-07 pdej=2.5e-07
nnmirror_2 nmirror_mid2 nbias nmirror_mid1 vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=2.5e-07 pdej=2.5e-07
nnmirror_3 nmirror_mid3 nbias nmirror_mid2 vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=2.5e-07 pdej=2.5e-07
nnmirror_4 nmirror_mid4 nbias nmirror_mid3 vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=2.5e-07 pdej=2.5e-07
nnmirror_5 nmirror_mid5 nbias nmirror_mid4 vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=2.5e-07 pdej=2.5e-07
nnmirror_6 nmirror_mid6 nbias nmirror_mid5 vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=2.5e-07 pdej=2.5e-07
nnmirror_7 nmirror_mid7 nbias nmirror_mid6 vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=2.5e-07 pdej=2.5e-07
nnmirror_8 pcore nbias nmirror_mid7 vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=2.5e-07 pdej=5e-07

* tail reference: pbias diode of the tail's size, carrying one tail's current
nnbranch_1 nbranch_mid1 nbias vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=7.344e-15 psej=9.32e-07 pdej=4.66e-07  $ twice the diode's fins for twice its current
nnbranch_2 nbranch_mid2 nbias nbranch_mid1 vss nmos_lvt l=20n nfin=16 asej=7.344e-15 adej=7.344e-15 psej=4.66e-07 pdej=4.66e-07
nnbranch_3 nbranch_mid3 nbias nbranch_mid2 vss nmos_lvt l=20n nfin=16 asej=7.344e-15 adej=7.344e-15 psej=4.66e-07 pdej=4.66e-07
nnbranch_4 nbranch_mid4 nbias nbranch_mid3 vss nmos_lvt l=20n nfin=16 asej=7.344e-15 adej=7.344e-15 psej=4.66e-07 pdej=4.66e-07
nnbranch_5 nbranch_mid5 nbias nbranch_mid4 vss nmos_lvt l=20n nfin=16 asej=7.344e-15 adej=7.344e-15 psej=4.66e-07 pdej=4.66e-07
nnbranch_6 nbranch_mid6 nbias nbranch_mid5 vss nmos_lvt l=20n nfin=16 asej=7.344e-15 adej=7.344e-15 psej=4.66e-07 pdej=4.66e-07
nnbranch_7 nbranch_mid7 nbias nbranch_mid6 vss nmos_lvt l=20n nfin=16 asej=7.344e-15 adej=7.344e-15 psej=4.66e-07 pdej=4.66e-07
nnbranch_8 pbias nbias nbranch_mid7 vss nmos_lvt l=20n nfin=16 asej=7.344e-15 adej=1.469e-14 psej=4.66e-07 pdej=9.32e-07
npdiode_1 pdiode_mid1 pbias vdd vdd pmos_lvt l=20n nfin=64 asej=5.875e-14 adej=2.938e-14 psej=3.524e-06 pdej=1.762e-06  $ the tail's size: 2 x 16 fins moved the tails 7 % for one sigma
npdiode_2 pbias pbias pdiode_mid1 vdd pmos_lvt l=20n nfin=64 asej=2.938e-14 adej=5.875e-14 psej=1.762e-06 pdej=3.524e-06

* disabled state
npoff pcore en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
npbiasoff pbias en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nnoff nbias en_b vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07  $ a fast ramp couples nbias over the start-up trip, 1 fin left it there

* start-up, on only while nbias is low
nsupen supmid en_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nsupp_source_end supp_mid nbias supmid vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=1.22e-07 pdej=6.1e-08  $ weak, so sup falls once nbias passes about 0.27 V
nsupp_drain_end sup nbias supp_mid vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=6.1e-08 pdej=1.22e-07
nsupn sup nbias vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07  $ one lvt fin: 4 slvt fins let go at 0.17 V, with the core still near 10 nA after a ramp
nsupoff sup en_b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nkick pcore sup vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ the core's pcore load grew with its devices

* filters
* pcore's capacitor is the loop's dominant pole: without it the hold capacitor on degen
* made the core oscillate near 0.4 GHz
cfiltercore vdd pcore {40f*cscale}  $ 87 fF left the start during the supply ramp unsettled after 8 ns at ss
cfilter vdd pbias {20f*cscale}

* wire loads
cw_en_b en_b vss {0.15f*wire*cscale}
cw_lck_b lck_b vss {0.15f*wire*cscale}
cw_lck_stack lck_stack vss {0.15f*wire*cscale}
cw_toggle_first_stack toggle_first_stack vss {0.15f*wire*cscale}
cw_toggle_first toggle_first vss {0.15f*wire*cscale}
cw_toggle_second toggle_second vss {0.15f*wire*cscale}
cw_toggle_second_stack toggle_second_stack vss {0.15f*wire*cscale}
cw_toggle toggle vss {0.15f*wire*cscale}
cw_toggle_stack toggle_stack vss {0.15f*wire*cscale}
cw_toggle_b toggle_b vss {0.15f*wire*cscale}
cw_nanda nanda vss {0.15f*wire*cscale}
cw_nanda_stack nanda_stack vss {0.15f*wire*cscale}
cw_buffera buffera vss {0.15f*wire*cscale}
cw_phasea_b phasea_b vss {0.15f*wire*cscale}
cw_nandb nandb vss {0.15f*wire*cscale}
cw_nandb_stack nandb_stack vss {0.15f*wire*cscale}
cw_bufferb bufferb vss {0.15f*wire*cscale}
cw_phaseb_b phaseb_b vss {0.15f*wire*cscale}
cw_switched_first switched_first vss {0.15f*wire*cscale}
cw_switched_second switched_second vss {0.15f*wire*cscale}
cw_degen degen vss {0.15f*wire*cscale}
cw_pcore pcore vss {0.15f*wire*cscale}
cw_ndiode_mid1 ndiode_mid1 vss {0.15f*wire*cscale}
cw_ndiode_mid2 ndiode_mid2 vss {0.15f*wire*cscale}
cw_ndiode_mid3 ndiode_mid3 vss {0.15f*wire*cscale}
cw_ndiode_mid4 ndiode_mid4 vss {0.15f*wire*cscale}
cw_ndiode_mid5 ndiode_mid5 vss {0.15f*wire*cscale}
cw_ndiode_mid6 ndiode_mid6 vss {0.15f*wire*cscale}
cw_ndiode_mid7 ndiode_mid7 vss {0.15f*wire*cscale}
cw_nmirror_mid1 nmirror_mid1 vss {0.15f*wire*cscale}
cw_nmirror_mid2 nmirror_mid2 vss {0.15f*wire*cscale}
cw_nmirror_mid3 nmirror_mid3 vss {0.15f*wire*cscale}
cw_nmirror_mid4 nmirror_mid4 vss {0.15f*wire*cscale}
cw_nmirror_mid5 nmirror_mid5 vss {0.15f*wire*cscale}
cw_nmirror_mid6 nmirror_mid6 vss {0.15f*wire*cscale}
cw_nmirror_mid7 nmirror_mid7 vss {0.15f*wire*cscale}
cw_nbranch_mid1 nbranch_mid1 vss {0.15f*wire*cscale}
cw_nbranch_mid2 nbranch_mid2 vss {0.15f*wire*cscale}
cw_nbranch_mid3 nbranch_mid3 vss {0.15f*wire*cscale}
cw_nbranch_mid4 nbranch_mid4 vss {0.15f*wire*cscale}
cw_nbranch_mid5 nbranch_mid5 vss {0.15f*wire*cscale}
cw_nbranch_mid6 nbranch_mid6 vss {0.15f*wire*cscale}
cw_nbranch_mid7 nbranch_mid7 vss {0.15f*wire*cscale}
cw_pdiode_mid1 pdiode_mid1 vss {0.15f*wire*cscale}
cw_supp_mid supp_mid vss {0.15f*wire*cscale}
cw_supmid supmid vss {0.15f*wire*cscale}
cw_sup sup vss {0.15f*wire*cscale}
cw_pbias pbias vss {0.15f*wire*cscale}
cw_nbias nbias vss {0.15f*wire*cscale}
.ends bias_gen
