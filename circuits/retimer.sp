* retimer: four slicer outputs onto one phase, r0 to r3 change on p2 rising
.subckt retimer vdd vss d0 d1 d2 d3 p0 p1 p2 p3 r0 r1 r2 r3
* p1 and p3 are unused ports kept for the binding port order.
* d0 and d1 are valid together from 2.8 to 5.2 UI after p0 rises, and d2 and d3
* from 4.8 to 7.2 UI, allowing 0.3 UI of slicer delay spread. d0 and d1 are
* captured on p0 rising (4 UI) and moved to p2 rising (6 UI), where d2 and d3
* are captured. p2 is the complement of p0 and serves as its inverse clock.

* Data latches are a transmission gate into an inverter, with no keeper. While the
* phases run no data node floats longer than 4 UI at 12.8 Gb/s (8 UI at 6.4 Gb/s),
* and the lane simulates every device, so the keepers' four devices a latch were
* left out. In idle these latches lose their state, which carries no word.
* Transmission gates have 1 fin, the smallest device, because a latch node carries
* only about 0.3 fF and every capture has about 1 UI of margin by design. ck_rd2 to
* rx measures 17 to 24 ps at tt and 24 to 36 ps at ss. Forward inverters have 1 fin
* inside a flip-flop and 2 fins where they leave the cell, for about 3 fF.

* d0: flip-flop on p0 rising, then latch open while p2 is high
nearly0_master_pass_n d0 p2 early0_master_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly0_master_pass_p d0 p0 early0_master_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly0_master_drive_p early0_master_out early0_master_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly0_master_drive_n early0_master_out early0_master_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly0_slave_pass_n early0_master_out p0 early0_slave_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly0_slave_pass_p early0_master_out p2 early0_slave_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly0_slave_drive_p early0_slave_out early0_slave_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly0_slave_drive_n early0_slave_out early0_slave_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly0_hold_pass_n early0_slave_out p2 early0_hold_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly0_hold_pass_p early0_slave_out p0 early0_hold_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly0_hold_drive_p early0_hold_out early0_hold_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly0_hold_drive_n early0_hold_out early0_hold_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* output inverter restores polarity, 2 fins for the demux inputs
nearly0_output_p r0 early0_hold_out vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nearly0_output_n r0 early0_hold_out vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* d1: flip-flop on p0 rising, then latch open while p2 is high
nearly1_master_pass_n d1 p2 early1_master_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly1_master_pass_p d1 p0 early1_master_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly1_master_drive_p early1_master_out early1_master_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly1_master_drive_n early1_master_out early1_master_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly1_slave_pass_n early1_master_out p0 early1_slave_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly1_slave_pass_p early1_master_out p2 early1_slave_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly1_slave_drive_p early1_slave_out early1_slave_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly1_slave_drive_n early1_slave_out early1_slave_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly1_hold_pass_n early1_slave_out p2 early1_hold_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly1_hold_pass_p early1_slave_out p0 early1_hold_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly1_hold_drive_p early1_hold_out early1_hold_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nearly1_hold_drive_n early1_hold_out early1_hold_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* output inverter restores polarity, 2 fins for the demux inputs
nearly1_output_p r1 early1_hold_out vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nearly1_output_n r1 early1_hold_out vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* d2: flip-flop on p2 rising
nlate2_master_pass_n d2 p0 late2_master_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nlate2_master_pass_p d2 p2 late2_master_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nlate2_master_drive_p late2_master_out late2_master_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nlate2_master_drive_n late2_master_out late2_master_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nlate2_slave_pass_n late2_master_out p2 late2_slave_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nlate2_slave_pass_p late2_master_out p0 late2_slave_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nlate2_slave_drive_p r2 late2_slave_store vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nlate2_slave_drive_n r2 late2_slave_store vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* d3: flip-flop on p2 rising
nlate3_master_pass_n d3 p0 late3_master_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nlate3_master_pass_p d3 p2 late3_master_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nlate3_master_drive_p late3_master_out late3_master_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nlate3_master_drive_n late3_master_out late3_master_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nlate3_slave_pass_n late3_master_out p2 late3_slave_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nlate3_slave_pass_p late3_master_out p0 late3_slave_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nlate3_slave_drive_p r3 late3_slave_store vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nlate3_slave_drive_n r3 late3_slave_store vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* wire loads
cw_early0_master_store early0_master_store vss {0.15f*wire*cscale}
cw_early0_master_out early0_master_out vss {0.15f*wire*cscale}
cw_early0_slave_store early0_slave_store vss {0.15f*wire*cscale}
cw_early0_slave_out early0_slave_out vss {0.15f*wire*cscale}
cw_early0_hold_store early0_hold_store vss {0.15f*wire*cscale}
cw_early0_hold_out early0_hold_out vss {0.15f*wire*cscale}
cw_r0 r0 vss {0.15f*wire*cscale}
cw_early1_master_store early1_master_store vss {0.15f*wire*cscale}
cw_early1_master_out early1_master_out vss {0.15f*wire*cscale}
cw_early1_slave_store early1_slave_store vss {0.15f*wire*cscale}
cw_early1_slave_out early1_slave_out vss {0.15f*wire*cscale}
cw_early1_hold_store early1_hold_store vss {0.15f*wire*cscale}
cw_early1_hold_out early1_hold_out vss {0.15f*wire*cscale}
cw_r1 r1 vss {0.15f*wire*cscale}
cw_late2_master_store late2_master_store vss {0.15f*wire*cscale}
cw_late2_master_out late2_master_out vss {0.15f*wire*cscale}
cw_late2_slave_store late2_slave_store vss {0.15f*wire*cscale}
cw_r2 r2 vss {0.15f*wire*cscale}
cw_late3_master_store late3_master_store vss {0.15f*wire*cscale}
cw_late3_master_out late3_master_out vss {0.15f*wire*cscale}
cw_late3_slave_store late3_slave_store vss {0.15f*wire*cscale}
cw_r3 r3 vss {0.15f*wire*cscale}
.ends retimer
