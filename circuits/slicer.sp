* slicer: PMOS-input StrongARM comparator with a driven SR latch
.subckt slicer vdd vss inp inn sclk q qb

* clock inverter
* 16 and 14 fins: 0.6 ps faster decision at tt than 12 and 10, 2.4 ps faster than 8 and 6
nclock_p clock_bar sclk vdd vdd pmos_lvt l=20n nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=9.32e-07 pdej=9.32e-07
nclock_n clock_bar sclk vss vss nmos_lvt l=20n nfin=14 asej=1.2852e-14 adej=1.2852e-14 psej=8.24e-07 pdej=8.24e-07

* tail and input pair
* 24 fins: 1.9 ps faster decision at tt than 16
ntail tail clock_bar vdd vdd pmos_lvt l=20n nfin=24 asej=2.2032e-14 adej=2.2032e-14 psej=1.364e-06 pdej=1.364e-06
* slvt: gm/ID 16 to 8.8 at 0.25 to 0.35 V source-gate, 2.5 to 8.3 uA a fin, sizing/tables/gmid_pmos_slvt.csv
* 16 fins: pair sigma 30 mV*sqrt(2/16) = 10.6 mV, 8.2 mV at the pad for gain 1.3
* l stays 20n: the mismatch model scales sigma by fins only, and 40n adds 50 % gate capacitance
ninput_p drain_p inp tail vdd pmos_slvt l=20n nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=9.32e-07 pdej=9.32e-07
ninput_n drain_n inn tail vdd pmos_slvt l=20n nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=9.32e-07 pdej=9.32e-07

* kickback cancellation
* clock_bar falls as the tail rises, 0.45 fF balances the early dip against the late rise
ccancel_p inp clock_bar {0.45f*cscale}
ccancel_n inn clock_bar {0.45f*cscale}

* cross-coupled pairs
* slvt 6 and 4 fins: fastest regeneration of 6/4, 8/6 and 10/8 with junction capacitance
ncross_pp out_p out_n drain_p vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
ncross_pn out_n out_p drain_n vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
ncross_np out_p out_n vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
ncross_nn out_n out_p vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* reset to ground
* 1 fin: time constant near 10 ps against 3 UI of reset, and less junction on the fast nodes
nreset_dp drain_p clock_bar vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nreset_dn drain_n clock_bar vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nreset_op out_p clock_bar vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nreset_on out_n clock_bar vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* output inverters
* out_n rises when inp is above inn, since the lower gate takes more current
* 2 fins: equal light loads on out_p and out_n
nset_p set_b out_n vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nset_n set_b out_n vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nclear_p clear_b out_p vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nclear_n clear_b out_p vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* SR latch, both outputs driven at once
* a NAND pair puts two gates in series, 11 ps slower at tt (measured without junction areas)
* 6 fins: 0.5 ps faster than 4 into the retimer's input and 2 fF of wire
* rvt pull-downs: held output droops 35 mV at tt (65 mV at ff_hot_low) while out_p and out_n rise together
nq_up q set_b vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nq_down q out_p vss vss nmos_rvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nqb_up qb clear_b vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nqb_down qb out_n vss vss nmos_rvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07

* keeper
* 1 fin: holds q and qb between decisions, overdriven by the 6 fin drivers
nkeep_qp q qb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nkeep_qn q qb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nkeep_qbp qb q vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nkeep_qbn qb q vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* wire loads
cw_clock_bar clock_bar vss {0.15f*wire*cscale}
cw_tail tail vss {0.15f*wire*cscale}
cw_drain_p drain_p vss {0.15f*wire*cscale}
cw_drain_n drain_n vss {0.15f*wire*cscale}
cw_out_p out_p vss {0.15f*wire*cscale}
cw_out_n out_n vss {0.15f*wire*cscale}
cw_set_b set_b vss {0.15f*wire*cscale}
cw_clear_b clear_b vss {0.15f*wire*cscale}
cw_q q vss {0.15f*wire*cscale}
cw_qb qb vss {0.15f*wire*cscale}
.ends slicer
