* slicer: PMOS-input StrongARM comparator with a driven SR latch
*
* The offset comes from the input pair and the cross-coupled pairs, not from the reset
* devices: one sigma of delvtrand on a cross-coupled PMOS moves the trip by 1.05 to 1.5 times
* its own sigma at every size tried, because the pair's drains reach the tail's level before
* the latch takes over (benches/slicer_offset.py, doc/failures.md).
.subckt slicer vdd vss inp inn sclk q qb

* clock inverter
* 20 and 18 fins: drives the 80-fin tail and the reset gates
nclock_p clock_bar sclk vdd vdd pmos_lvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=1.148e-06 pdej=1.148e-06
nclock_n clock_bar sclk vss vss nmos_lvt l=20n nfin=18 asej=1.6524e-14 adej=1.6524e-14 psej=1.04e-06 pdej=1.04e-06

* tail and input pair
* 80 fins: decision time of the 24-fin design, a weaker tail lowers the latch's share
ntail tail clock_bar vdd vdd pmos_lvt l=20n nfin=80 asej=7.344e-14 adej=7.344e-14 psej=4.388e-06 pdej=4.388e-06
* 48 fins: one sigma moves the trip 4.1 mV against 5.0 mV at 32 fins
* 64 fins cost 5 % of the integrator's gain in input capacitance
ninput_p drain_p inp tail vdd pmos_slvt l=20n nfin=48 asej=4.4064e-14 adej=4.4064e-14 psej=2.66e-06 pdej=2.66e-06
ninput_n drain_n inn tail vdd pmos_slvt l=20n nfin=48 asej=4.4064e-14 adej=4.4064e-14 psej=2.66e-06 pdej=2.66e-06

* kickback cancellation
* clock_bar falls as the tail rises, scaled with the pair from 0.45 fF at 16 fins
ccancel_p inp clock_bar {1.35f*cscale}
ccancel_n inn clock_bar {1.35f*cscale}

* drain capacitance
* slows the drains so that the pair still has gain when the cross-coupled PMOS turn on
* 2 fF took a cross PMOS's share from 8.1 to 6.5 mV for 1.6 ps
cdrain_p drain_p vss {3f*cscale}
cdrain_n drain_n vss {3f*cscale}

* cross-coupled pairs
* PMOS 40 fins slvt: the largest share, falling only as the square root of the fins
* lvt moved the trip more (15.5 against 11.0 mV at 12 fins)
ncross_pp out_p out_n drain_p vdd pmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06
ncross_pn out_n out_p drain_n vdd pmos_slvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06
* NMOS 6 fins: 8 and 16 fins moved the trip alike (4.5 mV), and more loads the outputs
ncross_np out_p out_n vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
ncross_nn out_n out_p vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07

* reset to ground
* drains 4 fins, outputs 2: 1 fin left the last decision on the larger nodes at ss
nreset_dp drain_p clock_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nreset_dn drain_n clock_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nreset_op out_p clock_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nreset_on out_n clock_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* output inverters
* out_n rises when inp is above inn, since the lower gate takes more current
* 4 fins each: faster set_b and clear_b
* equal p and n: a 6 to 2 skew fired both on the outputs' common rise at ss
nset_p set_b out_n vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nset_n set_b out_n vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nclear_p clear_b out_p vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nclear_n clear_b out_p vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* SR latch, both outputs driven at once
* a NAND pair puts two gates in series, 11 ps slower at tt (measured without junction areas)
* 14 and 10 fins: faster into the retimer's input and 2 fF of wire
* rvt pull-downs: they conduct a little while out_p and out_n rise together, so q droops
nq_up q set_b vdd vdd pmos_lvt l=20n nfin=14 asej=1.2852e-14 adej=1.2852e-14 psej=8.24e-07 pdej=8.24e-07
nq_down q out_p vss vss nmos_rvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07
nqb_up qb clear_b vdd vdd pmos_lvt l=20n nfin=14 asej=1.2852e-14 adej=1.2852e-14 psej=8.24e-07 pdej=8.24e-07
nqb_down qb out_n vss vss nmos_rvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07

* keeper
* 2 fins: droop 99 mV at tt against 135 mV with 1 fin, overdriven by the 14-fin drivers
nkeep_qp q qb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nkeep_qn q qb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nkeep_qbp qb q vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nkeep_qbn qb q vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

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
