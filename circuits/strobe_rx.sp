* strobe_rx: differential read strobe to CMOS clock pair
*
* A PMOS pair turns the strobe into a differential signal about 0.5 V high, two matched
* NAND stages square it, and two inverters drive ck and ckb rail to rail over their long
* nets. Each side squares one output of the pair, so a pair common mode away from the NAND
* threshold makes one side early and the other late at the same instant. Cross-coupled
* inverters between the sides pull those edges together, which keeps ck and ckb
* complementary and near 50 % duty at every corner. en enters the first stage on the ck
* side and the second on the ckb side, so en low holds ck low and ckb high.
.subckt strobe_rx vdd vss rdqs_t rdqs_c en ck ckb

* enable
ninvp enb en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
ninvn enb en vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* PMOS input pair, tail switched by en
* 10 fins: about 140 uA at tt with the pins at 0.2 V, triode tail
ntail tail enb vdd vdd pmos_slvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07
* 6 fins: fully steered by the 0.4 V differential swing
npt o1t rdqs_t tail vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
npc o1c rdqs_c tail vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
* 2 fins: swing of about 0.5 V across the NAND threshold, off in idle
nlt o1t en vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nlc o1c en vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 1 fin: o1t high and o1c low in idle, so uc = 0 agrees with ut = 1 and the coupled pair draws nothing
nidle_t o1t en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nidle_c o1c enb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* first NAND stage: ut = nand(o1c, en), uc = nand(o1t, vdd)
np1t ut o1c vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
np2t ut en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nn1t ut o1c ut_stack vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.76e-07
nn2t ut_stack en vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.76e-07 pdej=8.8e-08
np1c uc o1t vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
np2c uc vdd vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nn1c uc o1t uc_stack vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.76e-07
nn2c uc_stack vdd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.76e-07 pdej=8.8e-08
* 2 fins each way: as strong as a NAND, aligns the two sides' edges
nxu1p uc ut vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nxu1n uc ut vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nxu2p ut uc vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nxu2n ut uc vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* second NAND stage: vt = nand(ut, vdd), vc = nand(uc, en)
* 3 fins: fan-out of about 3 into the 8-fin inverters
np3t vt ut vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
np4t vt vdd vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
nn3t vt ut vt_stack vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nn4t vt_stack vdd vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
np3c vc uc vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
np4c vc en vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
nn3c vc uc vc_stack vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nn4c vc_stack en vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07

* predriver
* 4 fins: fan-out of about 5 into the drivers and their coupled pair
np5t wt vt vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nn5t wt vt vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
np5c wc vc vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nn5c wc vc vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* drivers of the long nets
* p 14, n 12 fins: 10 fF of doubled wire at ss, p wider since the kit's PMOS is the weaker
np6t ck wt vdd vdd pmos_lvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07
nn6t ck wt vss vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07
np6c ckb wc vdd vdd pmos_lvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07
nn6c ckb wc vss vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07
* 6 fins each way: about half the driver, aligns ck and ckb
nxo1p ckb ck vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nxo1n ckb ck vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nxo2p ck ckb vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nxo2n ck ckb vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07

* wire loads
cw_enb enb vss {0.15f*wire*cscale}
cw_tail tail vss {0.15f*wire*cscale}
cw_o1t o1t vss {0.15f*wire*cscale}
cw_o1c o1c vss {0.15f*wire*cscale}
cw_ut ut vss {0.15f*wire*cscale}
cw_uc uc vss {0.15f*wire*cscale}
cw_ut_stack ut_stack vss {0.15f*wire*cscale}
cw_uc_stack uc_stack vss {0.15f*wire*cscale}
cw_vt vt vss {0.15f*wire*cscale}
cw_vc vc vss {0.15f*wire*cscale}
cw_vt_stack vt_stack vss {0.15f*wire*cscale}
cw_vc_stack vc_stack vss {0.15f*wire*cscale}
cw_wt wt vss {0.15f*wire*cscale}
cw_wc wc vss {0.15f*wire*cscale}
cw_ck ck vss {0.15f*wire*cscale}
cw_ckb ckb vss {0.15f*wire*cscale}
.ends strobe_rx
