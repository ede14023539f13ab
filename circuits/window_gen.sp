* window_gen: win_b, sclk and dump of one path from its four phases
*
* Every output is two NAND2 stages, so every edge passes the same gate types.
*   sclk = nand(nand(pk, pp1), high)
*   dump = nand(nand(pp1, pp2), high)
*   win_b = nand(nand(pp1, high), nand(pp2, high)) = nand(pm1, pk)
* win_b is active low and the others active high. With NAND2 only, that sense needs an
* odd number of stages on one and an even number on the others, unless win_b is built from
* pp1 and pp2, the complements of pm1 and pk. pm1 is therefore not connected.
* A NAND2 with one input tied high stands in for an inverter so that each stage has the
* same stack. The input that switches at the decisive edge is the upper device.
* Stage 2 sizes follow the loads and stage 1 sizes follow stage 2, for equal fanout.
* The upper nmos of stage 1 has one fin more than the lower one, except in window_first_b
* (below). This lowers the switching level for the slow phase edges (33 ps at ss), which
* otherwise delay dump's rise against sclk's fall by 5 ps at ss.
* The window opens on window_first_b rising and closes on window_first_a falling, so only
* those two edges set its width. window_first_b is loaded as lightly as its work allows,
* because its 1-fin pull-up otherwise opened the window 2 ps late at tt.

.subckt window_gen vdd vss pm1 pk pp1 pp2 win_b sclk dump

* first stage of win_b: complements of pp1 and pp2
* a: 3 and 2 n fins in series, 1 p fin, drives 6 fins of stage 2
* b: 2 and 2 n fins, its fall decides nothing
nwindow_first_a_up window_first_a pp1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nwindow_first_a_tied_up window_first_a vdd vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nwindow_first_a_down window_first_a pp1 window_first_a_stack vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nwindow_first_a_tied_down window_first_a_stack vdd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.76e-07 pdej=8.8e-08
nwindow_first_b_up window_first_b pp2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nwindow_first_b_tied_up window_first_b vdd vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nwindow_first_b_down window_first_b pp2 window_first_b_stack vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.76e-07
nwindow_first_b_tied_down window_first_b_stack vdd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.76e-07 pdej=8.8e-08

* second stage of win_b
* 4 n fins in series, 2 p fins: 2 fF load
* 1 p fin on window_first_b: it only holds win_b high
nwindow_a_up win_b window_first_a vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nwindow_b_up win_b window_first_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nwindow_a_down win_b window_first_a window_stack vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=2.84e-07
nwindow_b_down window_stack window_first_b vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=2.84e-07 pdej=1.42e-07

* first stage of sclk
* 4 and 3 n fins in series, 2 p fins: drives 9 fins of stage 2
nsclk_first_k_up sclk_first pk vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nsclk_first_next_up sclk_first pp1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nsclk_first_next_down sclk_first pp1 sclk_first_stack vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=2.84e-07
nsclk_first_k_down sclk_first_stack pk vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07

* second stage of sclk
* 6 n fins in series, 3 p fins: 3 fF load
nsclk_up sclk sclk_first vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
nsclk_tied_up sclk vdd vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
nsclk_down sclk sclk_first sclk_stack vss nmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=1.96e-07 pdej=3.92e-07
nsclk_tied_down sclk_stack vdd vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=2.754e-15 psej=3.92e-07 pdej=1.96e-07

* first stage of dump
* 3 and 2 n fins in series, 1 p fin: drives 6 fins of stage 2
ndump_first_next_up dump_first pp1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
ndump_first_after_up dump_first pp2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
ndump_first_after_down dump_first pp2 dump_first_stack vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
ndump_first_next_down dump_first_stack pp1 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.76e-07 pdej=8.8e-08

* second stage of dump
* 4 n fins in series, 2 p fins: 2 fF load
ndump_up dump dump_first vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndump_tied_up dump vdd vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndump_down dump dump_first dump_stack vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=2.84e-07
ndump_tied_down dump_stack vdd vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=2.84e-07 pdej=1.42e-07

* wire loads
cw_window_first_a window_first_a vss {0.15f*wire*cscale}
cw_window_first_b window_first_b vss {0.15f*wire*cscale}
cw_window_first_a_stack window_first_a_stack vss {0.15f*wire*cscale}
cw_window_first_b_stack window_first_b_stack vss {0.15f*wire*cscale}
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
