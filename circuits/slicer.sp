* slicer: PMOS-input StrongARM comparator with a driven SR latch
.subckt slicer vdd vss inp inn sclk q qb

* clock inverter
* 12 and 10 fins: 1.5 ps faster decision at tt than 8 and 6
nclock_p clock_bar sclk vdd vdd pmos_lvt l=20n nfin=12
nclock_n clock_bar sclk vss vss nmos_lvt l=20n nfin=10

* tail and input pair
* 24 fins: 0.9 ps faster decision at tt than 16
ntail tail clock_bar vdd vdd pmos_lvt l=20n nfin=24
* slvt: gm/ID 16 to 8.8 at 0.25 to 0.35 V source-gate, 2.5 to 8.3 uA a fin, sizing/tables/gmid_pmos_slvt.csv
* 16 fins: pair sigma 30 mV*sqrt(2/16) = 10.6 mV, 8.2 mV at the pad for gain 1.3
* l stays 20n: the mismatch model scales sigma by fins only, and 40n adds 50 % gate capacitance
ninput_p drain_p inp tail vdd pmos_slvt l=20n nfin=16
ninput_n drain_n inn tail vdd pmos_slvt l=20n nfin=16

* kickback cancellation
* clock_bar falls as the tail rises, 0.45 fF balances the early dip against the late rise
ccancel_p inp clock_bar {0.45f*cscale}
ccancel_n inn clock_bar {0.45f*cscale}

* cross-coupled pairs
* slvt 8 and 6 fins: fastest regeneration of the sizes tried (4, 6, 8, 12 fins, lvt and slvt)
ncross_pp out_p out_n drain_p vdd pmos_slvt l=20n nfin=8
ncross_pn out_n out_p drain_n vdd pmos_slvt l=20n nfin=8
ncross_np out_p out_n vss vss nmos_slvt l=20n nfin=6
ncross_nn out_n out_p vss vss nmos_slvt l=20n nfin=6

* reset to ground
* 2 fins: time constant near 5 ps against 3 UI of reset
nreset_dp drain_p clock_bar vss vss nmos_lvt l=20n nfin=2
nreset_dn drain_n clock_bar vss vss nmos_lvt l=20n nfin=2
nreset_op out_p clock_bar vss vss nmos_lvt l=20n nfin=2
nreset_on out_n clock_bar vss vss nmos_lvt l=20n nfin=2

* output inverters
* out_n rises when inp is above inn, since the lower gate takes more current
* 2 fins: equal light loads on out_p and out_n
nset_p set_b out_n vdd vdd pmos_lvt l=20n nfin=2
nset_n set_b out_n vss vss nmos_lvt l=20n nfin=2
nclear_p clear_b out_p vdd vdd pmos_lvt l=20n nfin=2
nclear_n clear_b out_p vss vss nmos_lvt l=20n nfin=2

* SR latch, both outputs driven at once
* a NAND pair needs two gates in series, 40 ps at tt against 29 ps here
* 4 fins: drive 1 fF of retimer load, not swept
* rvt pull-downs: held output droops 25 mV while out_p and out_n rise together
nq_up q set_b vdd vdd pmos_lvt l=20n nfin=4
nq_down q out_p vss vss nmos_rvt l=20n nfin=4
nqb_up qb clear_b vdd vdd pmos_lvt l=20n nfin=4
nqb_down qb out_n vss vss nmos_rvt l=20n nfin=4

* keeper
* 1 fin: holds q and qb between decisions, overdriven by the 4 fin drivers
nkeep_qp q qb vdd vdd pmos_lvt l=20n nfin=1
nkeep_qn q qb vss vss nmos_lvt l=20n nfin=1
nkeep_qbp qb q vdd vdd pmos_lvt l=20n nfin=1
nkeep_qbn qb q vss vss nmos_lvt l=20n nfin=1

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
