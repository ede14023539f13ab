* divider: master-slave divide by two, four 3.2 GHz phases with synchronous reset release
*
* Two differential clocked CMOS latches in a loop. master is transparent while ck is
* high and slave while ckb is high. Each latch has a data stage whose clocked head and
* tail are shared by its two sides, and a clocked cross-coupled keeper. The two sides are
* identical, so p0 and p2 (and p1 and p3) come from matched edges. Every rising phase edge
* is launched by a rising edge of ck or ckb through the same kind of devices.
* p0 = master, p1 = slave, p2 = master_b and p3 = slave_b, each through a buffer of two
* inverters, a small one on the latch node and a large one on the phase. The phases feed
* window_gen's NAND2s, whose switching level and its mismatch set the window edges, so
* they must be fast: one millivolt moves an edge by the edge time over the swing.
* rst turns the data stages off and pulls master and slave low. Only the 1 fin keepers
* oppose it, so reset holds with ck at either level and draws only leakage.
* After release with ck low, slave follows master low and p0 rises on the next ck edge.

.subckt divider vdd vss ck ckb rst p0 p1 p2 p3

* master data stage, master = not slave while ck is high
* n 3 fins: each latch node about 1.5 fF, edge about 10 ps
* p 6 fins: complement falls within 0.1 ps of the rising phase at tt
* enable 8 fins: series resistance small against the stack
nmaster_enable_up master_supply rst vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=3.672e-15 psej=5e-07 pdej=2.5e-07
nmaster_head master_head ckb master_supply vdd pmos_lvt l=20n nfin=5 asej=2.295e-15 adej=4.59e-15 psej=1.69e-07 pdej=3.38e-07
nmaster_up master slave master_head vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nmaster_b_up master_b slave_b master_head vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nmaster_down master slave master_tail vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
nmaster_b_down master_b slave_b master_tail vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
nmaster_tail master_tail ck master_ground vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nmaster_enable_down master_ground rst_b vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=3.672e-15 psej=5e-07 pdej=2.5e-07

* master keeper, on while ck is low
* 1 fin: holds only, a third of the data stage
nmaster_keep_head master_keep_head ck vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nmaster_keep_up master master_b master_keep_head vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nmaster_b_keep_up master_b master master_keep_head vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nmaster_keep_down master master_b master_keep_tail vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nmaster_b_keep_down master_b master master_keep_tail vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nmaster_keep_tail master_keep_tail ckb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* slave data stage, slave = master while ckb is high
nslave_enable_up slave_supply rst vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=3.672e-15 psej=5e-07 pdej=2.5e-07
nslave_head slave_head ck slave_supply vdd pmos_lvt l=20n nfin=5 asej=2.295e-15 adej=4.59e-15 psej=1.69e-07 pdej=3.38e-07
nslave_up slave master_b slave_head vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nslave_b_up slave_b master slave_head vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nslave_down slave master_b slave_tail vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
nslave_b_down slave_b master slave_tail vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
nslave_tail slave_tail ckb slave_ground vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nslave_enable_down slave_ground rst_b vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=3.672e-15 psej=5e-07 pdej=2.5e-07

* slave keeper, on while ckb is low
nslave_keep_head slave_keep_head ckb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nslave_keep_up slave slave_b slave_keep_head vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nslave_b_keep_up slave_b slave slave_keep_head vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nslave_keep_down slave slave_b slave_keep_tail vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nslave_b_keep_down slave_b slave slave_keep_tail vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nslave_keep_tail slave_keep_tail ck vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* reset inverter
* 2 fins: drives 20 fins of static gates
nreset_up rst_b rst vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nreset_down rst_b rst vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* reset devices
* 2 fins: beat a 1 fin keeper
nmaster_reset master rst vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nmaster_b_reset master_b rst_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nslave_reset slave rst vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nslave_b_reset slave_b rst_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* matching dummies, always off
nmaster_dummy_n master_b vss vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nmaster_dummy_p master vdd vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nslave_dummy_n slave_b vss vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nslave_dummy_p slave vdd vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* output buffers, first stage
* n 6, p 7 fins: loads each latch node as the single inverter did, the ratio matches
* each phase's rise to its complement's fall within 0.7 ps
np0_first_up p0_first master vdd vdd pmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
np0_first_down p0_first master vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
np1_first_up p1_first slave vdd vdd pmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
np1_first_down p1_first slave vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
np2_first_up p2_first master_b vdd vdd pmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
np2_first_down p2_first master_b vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
np3_first_up p3_first slave_b vdd vdd pmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
np3_first_down p3_first slave_b vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07

* output buffers, second stage
* n 24, p 28 fins: 10.5 fF of wire and gates and 90 window_gen fins with wire = 2,
* 20 to 80 % edge 18 ps at ss
np0_up p0 p0_first vdd vdd pmos_lvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06
np0_down p0 p0_first vss vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.364e-06 pdej=1.364e-06
np1_up p1 p1_first vdd vdd pmos_lvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06
np1_down p1 p1_first vss vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.364e-06 pdej=1.364e-06
np2_up p2 p2_first vdd vdd pmos_lvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06
np2_down p2 p2_first vss vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.364e-06 pdej=1.364e-06
np3_up p3 p3_first vdd vdd pmos_lvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06
np3_down p3 p3_first vss vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.364e-06 pdej=1.364e-06

* wire loads
cw_master master vss {0.15f*wire*cscale}
cw_master_b master_b vss {0.15f*wire*cscale}
cw_slave slave vss {0.15f*wire*cscale}
cw_slave_b slave_b vss {0.15f*wire*cscale}
cw_master_supply master_supply vss {0.15f*wire*cscale}
cw_master_ground master_ground vss {0.15f*wire*cscale}
cw_master_head master_head vss {0.15f*wire*cscale}
cw_master_tail master_tail vss {0.15f*wire*cscale}
cw_master_keep_head master_keep_head vss {0.15f*wire*cscale}
cw_master_keep_tail master_keep_tail vss {0.15f*wire*cscale}
cw_slave_supply slave_supply vss {0.15f*wire*cscale}
cw_slave_ground slave_ground vss {0.15f*wire*cscale}
cw_slave_head slave_head vss {0.15f*wire*cscale}
cw_slave_tail slave_tail vss {0.15f*wire*cscale}
cw_slave_keep_head slave_keep_head vss {0.15f*wire*cscale}
cw_slave_keep_tail slave_keep_tail vss {0.15f*wire*cscale}
cw_rst_b rst_b vss {0.15f*wire*cscale}
cw_p0_first p0_first vss {0.15f*wire*cscale}
cw_p1_first p1_first vss {0.15f*wire*cscale}
cw_p2_first p2_first vss {0.15f*wire*cscale}
cw_p3_first p3_first vss {0.15f*wire*cscale}
cw_p0 p0 vss {0.15f*wire*cscale}
cw_p1 p1 vss {0.15f*wire*cscale}
cw_p2 p2 vss {0.15f*wire*cscale}
cw_p3 p3 vss {0.15f*wire*cscale}

.ends divider
