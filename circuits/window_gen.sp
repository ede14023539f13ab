* window_gen: win_b, sclk and dump of one path from its four phases
*
* win_b is one NAND2 of pm1 and pk, which overlap for exactly the window, and the
* integrator's inverter makes win from it. Each window edge therefore passes two stages,
* one pull-down and one pull-up, as each edge of sclk and dump passes two NAND2 stages:
*   win_b = nand(pm1, pk), then win = not win_b in the integrator
*   sclk = nand(nand(pk, pp1), high)
*   dump = nand(nand(pp1, pp2), high)
* The window opens when pk rises through the pull-down stack and closes when pm1 falls
* through pm1's pull-up. Each edge falls where its phase crosses this NAND2's switching
* level, so the mismatch of its devices moves the edges by the phase's edge time (18 ps
* from 20 to 80 % at ss with every wire load doubled) over the swing. Its devices are
* large for that reason, and their ratio sets the window's width. A NAND2 with one input
* tied high stands in for an inverter so that each sclk and dump stage has the same stack.
* The input that switches at the decisive edge is the upper device. pp2 only feeds dump.
* sclk's first stage has a strong pull-down and a weak pp1 pull-up, so that sclk rises
* after the window closes (3.5 ps at ff, 8.8 ps at ss with wire = 2), and a strong pk
* pull-up, so that sclk falls before dump rises (2.4 ps at ff, 11 ps at ss with wire = 2).

.subckt window_gen vdd vss pm1 pk pp1 pp2 win_b sclk dump

* win_b
nwindow_k_up win_b pk vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ holds win_b high, its ratio to the stack sets the opening edge
nwindow_m_up win_b pm1 vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07  $ closes the window, 16 fins for mismatch
nwindow_k_down win_b pk window_stack vss nmos_lvt l=20n nfin=20 asej=9.18e-15 adej=1.836e-14 psej=5.74e-07 pdej=1.148e-06  $ opens the window, 20 fins for mismatch
nwindow_m_down window_stack pm1 vss vss nmos_lvt l=20n nfin=14 asej=1.285e-14 adej=6.426e-15 psej=8.24e-07 pdej=4.12e-07  $ series resistance of the opening edge

* first stage of sclk
* 8 and 7 n fins in series against a 2-fin pp1 pull-up
nsclk_first_k_up sclk_first pk vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07  $ sclk falls at least 2 ps before dump rises at ff
nsclk_first_next_up sclk_first pp1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nsclk_first_next_down sclk_first pp1 sclk_first_stack vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=2.5e-07 pdej=5e-07
nsclk_first_k_down sclk_first_stack pk vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=3.213e-15 psej=4.46e-07 pdej=2.23e-07

* second stage of sclk
* 8 n fins in series, 6 p fins: slicer clock and wire
nsclk_up sclk sclk_first vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nsclk_tied_up sclk vdd vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nsclk_down sclk sclk_first sclk_stack vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=2.5e-07 pdej=5e-07
nsclk_tied_down sclk_stack vdd vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=3.672e-15 psej=5e-07 pdej=2.5e-07

* first stage of dump
* 4 and 3 n fins in series, 1 p fin: drives 7 fins of stage 2
ndump_first_next_up dump_first pp1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
ndump_first_after_up dump_first pp2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
ndump_first_after_down dump_first pp2 dump_first_stack vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=2.84e-07  $ dump rises about 7 ps after sclk falls at ss
ndump_first_next_down dump_first_stack pp1 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07

* second stage of dump
* 4 n fins in series, 3 p fins: two reset switches and wire
ndump_up dump dump_first vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
ndump_tied_up dump vdd vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
ndump_down dump dump_first dump_stack vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=2.84e-07
ndump_tied_down dump_stack vdd vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=2.84e-07 pdej=1.42e-07

* wire loads
cw_window_stack window_stack vss {0.15f*wire*cscale}
cw_sclk_first sclk_first vss {0.15f*wire*cscale}
cw_sclk_first_stack sclk_first_stack vss {0.15f*wire*cscale}
cw_sclk_stack sclk_stack vss {0.15f*wire*cscale}
cw_dump_first dump_first vss {0.15f*wire*cscale}
cw_dump_first_stack dump_first_stack vss {0.15f*wire*cscale}
cw_dump_stack dump_stack vss {0.15f*wire*cscale}
cw_win_b win_b vss {0.15f*wire*cscale}
cw_sclk sclk vss {0.15f*wire*cscale}
cw_dump dump vss {0.15f*wire*cscale}

.ends window_gen
