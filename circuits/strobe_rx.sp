* strobe_rx: differential read strobe to CMOS clock pair
.subckt strobe_rx vdd vss rdqs_t rdqs_c en ck ckb

* enable
ninvp enb en vdd vdd pmos_lvt l=20n nfin=1
ninvn enb en vss vss nmos_lvt l=20n nfin=1

* PMOS input pair, tail switched by en
* 10 fins: about 140 uA at tt with the pins at 0.2 V, triode tail
ntail tail enb vdd vdd pmos_slvt l=20n nfin=10
* 6 fins: fully steered by the 0.4 V differential swing
npt o1t rdqs_t tail vdd pmos_slvt l=20n nfin=6
npc o1c rdqs_c tail vdd pmos_slvt l=20n nfin=6
* 2 fins: tail/load ratio sets the output swing about the gate threshold, duty error under 1 ps
nlt o1t vdd vss vss nmos_lvt l=20n nfin=2
nlc o1c vdd vss vss nmos_lvt l=20n nfin=2

* ck side: nand(o1c, en), then nand(ut, vdd)
* Both sides use the same two NAND stages so rise and fall match, and en enters at
* the first stage on the ck side and at the second on the ckb side to hold ck low and ckb high.
np1t ut o1c vdd vdd pmos_lvt l=20n nfin=2
np2t ut en vdd vdd pmos_lvt l=20n nfin=2
nn1t ut o1c mt vss nmos_lvt l=20n nfin=2
nn2t mt en vss vss nmos_lvt l=20n nfin=2
* 3 fins: drives the delay line input, about 1 fF
np3t ck ut vdd vdd pmos_lvt l=20n nfin=3
np4t ck vdd vdd vdd pmos_lvt l=20n nfin=3
nn3t ck ut nt vss nmos_lvt l=20n nfin=3
nn4t nt vdd vss vss nmos_lvt l=20n nfin=3

* ckb side: nand(o1t, vdd), then nand(uc, en)
np1c uc o1t vdd vdd pmos_lvt l=20n nfin=2
np2c uc vdd vdd vdd pmos_lvt l=20n nfin=2
nn1c uc o1t mc vss nmos_lvt l=20n nfin=2
nn2c mc vdd vss vss nmos_lvt l=20n nfin=2
np3c ckb uc vdd vdd pmos_lvt l=20n nfin=3
np4c ckb en vdd vdd pmos_lvt l=20n nfin=3
nn3c ckb uc nc vss nmos_lvt l=20n nfin=3
nn4c nc en vss vss nmos_lvt l=20n nfin=3

* output keeper
* 1 fin: pulls ck and ckb toward their crossing, a third of the driver
nkp1 ckb ck vdd vdd pmos_lvt l=20n nfin=1
nkn1 ckb ck vss vss nmos_lvt l=20n nfin=1
nkp2 ck ckb vdd vdd pmos_lvt l=20n nfin=1
nkn2 ck ckb vss vss nmos_lvt l=20n nfin=1

* wire loads
cw_enb enb vss {0.15f*wire*cscale}
cw_tail tail vss {0.15f*wire*cscale}
cw_o1t o1t vss {0.15f*wire*cscale}
cw_o1c o1c vss {0.15f*wire*cscale}
cw_ut ut vss {0.15f*wire*cscale}
cw_mt mt vss {0.15f*wire*cscale}
cw_uc uc vss {0.15f*wire*cscale}
cw_mc mc vss {0.15f*wire*cscale}
cw_nt nt vss {0.15f*wire*cscale}
cw_nc nc vss {0.15f*wire*cscale}
cw_ck ck vss {0.15f*wire*cscale}
cw_ckb ckb vss {0.15f*wire*cscale}
.ends strobe_rx
