* delay_line: differential delay line with switched MOS-gate loads
.subckt delay_line vdd vss cki ckib code0 code1 code2 code3 code4 code5 code6 code7 half cko ckob
*
* Two equal chains of 14 inverters, t from cki and c from ckib, each followed by an output
* inverter. The chains invert 15 times, so the c chain drives cko and the t chain ckob.
* Loads sit on seven pairs of adjacent nodes (1 and 2, 3 and 4, ...), equal on both nodes
* of a pair, so each clock edge meets one rising and one falling loaded node and the duty
* cycle holds. A load is an NMOS switch with a PMOS gate capacitor behind it.
* Pair k holds thermometer unit k. Pair 7 also holds the binary bits, so a code change
* that moves no unit changes only the last pair, which the bench relies on.
* Every stage has a second, gated half. half = 1 turns it off, which doubles the
* delay of every load at half the drive instead of doubling the loads themselves.
*

* MSB decoder, unit k on while code7..code5 is at least k, unit4 is code7 itself
* 2 to 4 fins: each unit drives 128 switch fins, settled well within a strobe period
ncode5_invert_up code5_n code5 vdd vdd pmos_lvt l=20n nfin=2
ncode5_invert_down code5_n code5 vss vss nmos_lvt l=20n nfin=2
ncode6_invert_up code6_n code6 vdd vdd pmos_lvt l=20n nfin=2
ncode6_invert_down code6_n code6 vss vss nmos_lvt l=20n nfin=2
ncode7_invert_up code7_n code7 vdd vdd pmos_lvt l=20n nfin=2
ncode7_invert_down code7_n code7 vss vss nmos_lvt l=20n nfin=2
* unit1 = nand3
nunit1_up0 unit1 code7_n vdd vdd pmos_lvt l=20n nfin=2
nunit1_up1 unit1 code6_n vdd vdd pmos_lvt l=20n nfin=2
nunit1_up2 unit1 code5_n vdd vdd pmos_lvt l=20n nfin=2
nunit1_down0 unit1 code7_n unit1_stack0 vss nmos_lvt l=20n nfin=4
nunit1_down1 unit1_stack0 code6_n unit1_stack1 vss nmos_lvt l=20n nfin=4
nunit1_down2 unit1_stack1 code5_n vss vss nmos_lvt l=20n nfin=4
* unit2 = nand2
nunit2_up0 unit2 code7_n vdd vdd pmos_lvt l=20n nfin=2
nunit2_up1 unit2 code6_n vdd vdd pmos_lvt l=20n nfin=2
nunit2_down0 unit2 code7_n unit2_stack0 vss nmos_lvt l=20n nfin=3
nunit2_down1 unit2_stack0 code6_n vss vss nmos_lvt l=20n nfin=3
* unit3 = not(code7_n and (code6_n or code5_n))
nunit3_up0 unit3 code7_n vdd vdd pmos_lvt l=20n nfin=2
nunit3_up1 unit3 code6_n unit3_stack0 vdd pmos_lvt l=20n nfin=3
nunit3_up2 unit3_stack0 code5_n vdd vdd pmos_lvt l=20n nfin=3
nunit3_down0 unit3 code7_n unit3_stack1 vss nmos_lvt l=20n nfin=3
nunit3_down1 unit3_stack1 code6_n vss vss nmos_lvt l=20n nfin=3
nunit3_down2 unit3_stack1 code5_n vss vss nmos_lvt l=20n nfin=3
* unit5 = not(code7_n or (code6_n and code5_n))
nunit5_up0 unit5_stack0 code7_n vdd vdd pmos_lvt l=20n nfin=3
nunit5_up1 unit5 code6_n unit5_stack0 vdd pmos_lvt l=20n nfin=3
nunit5_up2 unit5 code5_n unit5_stack0 vdd pmos_lvt l=20n nfin=3
nunit5_down0 unit5 code7_n vss vss nmos_lvt l=20n nfin=2
nunit5_down1 unit5 code6_n unit5_stack1 vss nmos_lvt l=20n nfin=3
nunit5_down2 unit5_stack1 code5_n vss vss nmos_lvt l=20n nfin=3
* unit6 = nor2
nunit6_up0 unit6_stack0 code7_n vdd vdd pmos_lvt l=20n nfin=3
nunit6_up1 unit6 code6_n unit6_stack0 vdd pmos_lvt l=20n nfin=3
nunit6_down0 unit6 code7_n vss vss nmos_lvt l=20n nfin=2
nunit6_down1 unit6 code6_n vss vss nmos_lvt l=20n nfin=2
* unit7 = nor3
nunit7_up0 unit7_stack0 code7_n vdd vdd pmos_lvt l=20n nfin=4
nunit7_up1 unit7_stack1 code6_n unit7_stack0 vdd pmos_lvt l=20n nfin=4
nunit7_up2 unit7 code5_n unit7_stack1 vdd pmos_lvt l=20n nfin=4
nunit7_down0 unit7 code7_n vss vss nmos_lvt l=20n nfin=2
nunit7_down1 unit7 code6_n vss vss nmos_lvt l=20n nfin=2
nunit7_down2 unit7 code5_n vss vss nmos_lvt l=20n nfin=2

* half rate
nhalf_invert_up half_n half vdd vdd pmos_lvt l=20n nfin=1
nhalf_invert_down half_n half vss vss nmos_lvt l=20n nfin=1
* 16 fins: shared by the 28 gated halves, which switch in turn
nenable_up half_supply half vdd vdd pmos_lvt l=20n nfin=16
nenable_down half_ground half_n vss vss nmos_lvt l=20n nfin=16
* supply of the gated halves between edges
cdecouple_up half_supply vdd {10f*cscale}
cdecouple_down half_ground vss {10f*cscale}

* stages: 3 fins a half, 0.7 ps a code at tt with 32 switch fins a unit
* loads: capacitor of twice the switch's fins, 13 % off-state load against 18 % at equal fins
* units: 32 switch fins, binary bit b: 2^b fins, one fin a code
* stage 1
nstage_t1_up line_t1 cki vdd vdd pmos_lvt l=20n nfin=3
nstage_t1_down line_t1 cki vss vss nmos_lvt l=20n nfin=3
nstage_t1_half_up line_t1 cki half_supply vdd pmos_lvt l=20n nfin=3
nstage_t1_half_down line_t1 cki half_ground vss nmos_lvt l=20n nfin=3
nswitch_t1_unit1 line_t1 unit1 load_t1_unit1 vss nmos_lvt l=20n nfin=32
ncap_t1_unit1 vdd load_t1_unit1 vdd vdd pmos_lvt l=20n nfin=64
nstage_c1_up line_c1 ckib vdd vdd pmos_lvt l=20n nfin=3
nstage_c1_down line_c1 ckib vss vss nmos_lvt l=20n nfin=3
nstage_c1_half_up line_c1 ckib half_supply vdd pmos_lvt l=20n nfin=3
nstage_c1_half_down line_c1 ckib half_ground vss nmos_lvt l=20n nfin=3
nswitch_c1_unit1 line_c1 unit1 load_c1_unit1 vss nmos_lvt l=20n nfin=32
ncap_c1_unit1 vdd load_c1_unit1 vdd vdd pmos_lvt l=20n nfin=64
* stage 2
nstage_t2_up line_t2 line_t1 vdd vdd pmos_lvt l=20n nfin=3
nstage_t2_down line_t2 line_t1 vss vss nmos_lvt l=20n nfin=3
nstage_t2_half_up line_t2 line_t1 half_supply vdd pmos_lvt l=20n nfin=3
nstage_t2_half_down line_t2 line_t1 half_ground vss nmos_lvt l=20n nfin=3
nswitch_t2_unit1 line_t2 unit1 load_t2_unit1 vss nmos_lvt l=20n nfin=32
ncap_t2_unit1 vdd load_t2_unit1 vdd vdd pmos_lvt l=20n nfin=64
nstage_c2_up line_c2 line_c1 vdd vdd pmos_lvt l=20n nfin=3
nstage_c2_down line_c2 line_c1 vss vss nmos_lvt l=20n nfin=3
nstage_c2_half_up line_c2 line_c1 half_supply vdd pmos_lvt l=20n nfin=3
nstage_c2_half_down line_c2 line_c1 half_ground vss nmos_lvt l=20n nfin=3
nswitch_c2_unit1 line_c2 unit1 load_c2_unit1 vss nmos_lvt l=20n nfin=32
ncap_c2_unit1 vdd load_c2_unit1 vdd vdd pmos_lvt l=20n nfin=64
* stage 3
nstage_t3_up line_t3 line_t2 vdd vdd pmos_lvt l=20n nfin=3
nstage_t3_down line_t3 line_t2 vss vss nmos_lvt l=20n nfin=3
nstage_t3_half_up line_t3 line_t2 half_supply vdd pmos_lvt l=20n nfin=3
nstage_t3_half_down line_t3 line_t2 half_ground vss nmos_lvt l=20n nfin=3
nswitch_t3_unit2 line_t3 unit2 load_t3_unit2 vss nmos_lvt l=20n nfin=32
ncap_t3_unit2 vdd load_t3_unit2 vdd vdd pmos_lvt l=20n nfin=64
nstage_c3_up line_c3 line_c2 vdd vdd pmos_lvt l=20n nfin=3
nstage_c3_down line_c3 line_c2 vss vss nmos_lvt l=20n nfin=3
nstage_c3_half_up line_c3 line_c2 half_supply vdd pmos_lvt l=20n nfin=3
nstage_c3_half_down line_c3 line_c2 half_ground vss nmos_lvt l=20n nfin=3
nswitch_c3_unit2 line_c3 unit2 load_c3_unit2 vss nmos_lvt l=20n nfin=32
ncap_c3_unit2 vdd load_c3_unit2 vdd vdd pmos_lvt l=20n nfin=64
* stage 4
nstage_t4_up line_t4 line_t3 vdd vdd pmos_lvt l=20n nfin=3
nstage_t4_down line_t4 line_t3 vss vss nmos_lvt l=20n nfin=3
nstage_t4_half_up line_t4 line_t3 half_supply vdd pmos_lvt l=20n nfin=3
nstage_t4_half_down line_t4 line_t3 half_ground vss nmos_lvt l=20n nfin=3
nswitch_t4_unit2 line_t4 unit2 load_t4_unit2 vss nmos_lvt l=20n nfin=32
ncap_t4_unit2 vdd load_t4_unit2 vdd vdd pmos_lvt l=20n nfin=64
nstage_c4_up line_c4 line_c3 vdd vdd pmos_lvt l=20n nfin=3
nstage_c4_down line_c4 line_c3 vss vss nmos_lvt l=20n nfin=3
nstage_c4_half_up line_c4 line_c3 half_supply vdd pmos_lvt l=20n nfin=3
nstage_c4_half_down line_c4 line_c3 half_ground vss nmos_lvt l=20n nfin=3
nswitch_c4_unit2 line_c4 unit2 load_c4_unit2 vss nmos_lvt l=20n nfin=32
ncap_c4_unit2 vdd load_c4_unit2 vdd vdd pmos_lvt l=20n nfin=64
* stage 5
nstage_t5_up line_t5 line_t4 vdd vdd pmos_lvt l=20n nfin=3
nstage_t5_down line_t5 line_t4 vss vss nmos_lvt l=20n nfin=3
nstage_t5_half_up line_t5 line_t4 half_supply vdd pmos_lvt l=20n nfin=3
nstage_t5_half_down line_t5 line_t4 half_ground vss nmos_lvt l=20n nfin=3
nswitch_t5_unit3 line_t5 unit3 load_t5_unit3 vss nmos_lvt l=20n nfin=32
ncap_t5_unit3 vdd load_t5_unit3 vdd vdd pmos_lvt l=20n nfin=64
nstage_c5_up line_c5 line_c4 vdd vdd pmos_lvt l=20n nfin=3
nstage_c5_down line_c5 line_c4 vss vss nmos_lvt l=20n nfin=3
nstage_c5_half_up line_c5 line_c4 half_supply vdd pmos_lvt l=20n nfin=3
nstage_c5_half_down line_c5 line_c4 half_ground vss nmos_lvt l=20n nfin=3
nswitch_c5_unit3 line_c5 unit3 load_c5_unit3 vss nmos_lvt l=20n nfin=32
ncap_c5_unit3 vdd load_c5_unit3 vdd vdd pmos_lvt l=20n nfin=64
* stage 6
nstage_t6_up line_t6 line_t5 vdd vdd pmos_lvt l=20n nfin=3
nstage_t6_down line_t6 line_t5 vss vss nmos_lvt l=20n nfin=3
nstage_t6_half_up line_t6 line_t5 half_supply vdd pmos_lvt l=20n nfin=3
nstage_t6_half_down line_t6 line_t5 half_ground vss nmos_lvt l=20n nfin=3
nswitch_t6_unit3 line_t6 unit3 load_t6_unit3 vss nmos_lvt l=20n nfin=32
ncap_t6_unit3 vdd load_t6_unit3 vdd vdd pmos_lvt l=20n nfin=64
nstage_c6_up line_c6 line_c5 vdd vdd pmos_lvt l=20n nfin=3
nstage_c6_down line_c6 line_c5 vss vss nmos_lvt l=20n nfin=3
nstage_c6_half_up line_c6 line_c5 half_supply vdd pmos_lvt l=20n nfin=3
nstage_c6_half_down line_c6 line_c5 half_ground vss nmos_lvt l=20n nfin=3
nswitch_c6_unit3 line_c6 unit3 load_c6_unit3 vss nmos_lvt l=20n nfin=32
ncap_c6_unit3 vdd load_c6_unit3 vdd vdd pmos_lvt l=20n nfin=64
* stage 7
nstage_t7_up line_t7 line_t6 vdd vdd pmos_lvt l=20n nfin=3
nstage_t7_down line_t7 line_t6 vss vss nmos_lvt l=20n nfin=3
nstage_t7_half_up line_t7 line_t6 half_supply vdd pmos_lvt l=20n nfin=3
nstage_t7_half_down line_t7 line_t6 half_ground vss nmos_lvt l=20n nfin=3
nswitch_t7_unit4 line_t7 code7 load_t7_unit4 vss nmos_lvt l=20n nfin=32
ncap_t7_unit4 vdd load_t7_unit4 vdd vdd pmos_lvt l=20n nfin=64
nstage_c7_up line_c7 line_c6 vdd vdd pmos_lvt l=20n nfin=3
nstage_c7_down line_c7 line_c6 vss vss nmos_lvt l=20n nfin=3
nstage_c7_half_up line_c7 line_c6 half_supply vdd pmos_lvt l=20n nfin=3
nstage_c7_half_down line_c7 line_c6 half_ground vss nmos_lvt l=20n nfin=3
nswitch_c7_unit4 line_c7 code7 load_c7_unit4 vss nmos_lvt l=20n nfin=32
ncap_c7_unit4 vdd load_c7_unit4 vdd vdd pmos_lvt l=20n nfin=64
* stage 8
nstage_t8_up line_t8 line_t7 vdd vdd pmos_lvt l=20n nfin=3
nstage_t8_down line_t8 line_t7 vss vss nmos_lvt l=20n nfin=3
nstage_t8_half_up line_t8 line_t7 half_supply vdd pmos_lvt l=20n nfin=3
nstage_t8_half_down line_t8 line_t7 half_ground vss nmos_lvt l=20n nfin=3
nswitch_t8_unit4 line_t8 code7 load_t8_unit4 vss nmos_lvt l=20n nfin=32
ncap_t8_unit4 vdd load_t8_unit4 vdd vdd pmos_lvt l=20n nfin=64
nstage_c8_up line_c8 line_c7 vdd vdd pmos_lvt l=20n nfin=3
nstage_c8_down line_c8 line_c7 vss vss nmos_lvt l=20n nfin=3
nstage_c8_half_up line_c8 line_c7 half_supply vdd pmos_lvt l=20n nfin=3
nstage_c8_half_down line_c8 line_c7 half_ground vss nmos_lvt l=20n nfin=3
nswitch_c8_unit4 line_c8 code7 load_c8_unit4 vss nmos_lvt l=20n nfin=32
ncap_c8_unit4 vdd load_c8_unit4 vdd vdd pmos_lvt l=20n nfin=64
* stage 9
nstage_t9_up line_t9 line_t8 vdd vdd pmos_lvt l=20n nfin=3
nstage_t9_down line_t9 line_t8 vss vss nmos_lvt l=20n nfin=3
nstage_t9_half_up line_t9 line_t8 half_supply vdd pmos_lvt l=20n nfin=3
nstage_t9_half_down line_t9 line_t8 half_ground vss nmos_lvt l=20n nfin=3
nswitch_t9_unit5 line_t9 unit5 load_t9_unit5 vss nmos_lvt l=20n nfin=32
ncap_t9_unit5 vdd load_t9_unit5 vdd vdd pmos_lvt l=20n nfin=64
nstage_c9_up line_c9 line_c8 vdd vdd pmos_lvt l=20n nfin=3
nstage_c9_down line_c9 line_c8 vss vss nmos_lvt l=20n nfin=3
nstage_c9_half_up line_c9 line_c8 half_supply vdd pmos_lvt l=20n nfin=3
nstage_c9_half_down line_c9 line_c8 half_ground vss nmos_lvt l=20n nfin=3
nswitch_c9_unit5 line_c9 unit5 load_c9_unit5 vss nmos_lvt l=20n nfin=32
ncap_c9_unit5 vdd load_c9_unit5 vdd vdd pmos_lvt l=20n nfin=64
* stage 10
nstage_t10_up line_t10 line_t9 vdd vdd pmos_lvt l=20n nfin=3
nstage_t10_down line_t10 line_t9 vss vss nmos_lvt l=20n nfin=3
nstage_t10_half_up line_t10 line_t9 half_supply vdd pmos_lvt l=20n nfin=3
nstage_t10_half_down line_t10 line_t9 half_ground vss nmos_lvt l=20n nfin=3
nswitch_t10_unit5 line_t10 unit5 load_t10_unit5 vss nmos_lvt l=20n nfin=32
ncap_t10_unit5 vdd load_t10_unit5 vdd vdd pmos_lvt l=20n nfin=64
nstage_c10_up line_c10 line_c9 vdd vdd pmos_lvt l=20n nfin=3
nstage_c10_down line_c10 line_c9 vss vss nmos_lvt l=20n nfin=3
nstage_c10_half_up line_c10 line_c9 half_supply vdd pmos_lvt l=20n nfin=3
nstage_c10_half_down line_c10 line_c9 half_ground vss nmos_lvt l=20n nfin=3
nswitch_c10_unit5 line_c10 unit5 load_c10_unit5 vss nmos_lvt l=20n nfin=32
ncap_c10_unit5 vdd load_c10_unit5 vdd vdd pmos_lvt l=20n nfin=64
* stage 11
nstage_t11_up line_t11 line_t10 vdd vdd pmos_lvt l=20n nfin=3
nstage_t11_down line_t11 line_t10 vss vss nmos_lvt l=20n nfin=3
nstage_t11_half_up line_t11 line_t10 half_supply vdd pmos_lvt l=20n nfin=3
nstage_t11_half_down line_t11 line_t10 half_ground vss nmos_lvt l=20n nfin=3
nswitch_t11_unit6 line_t11 unit6 load_t11_unit6 vss nmos_lvt l=20n nfin=32
ncap_t11_unit6 vdd load_t11_unit6 vdd vdd pmos_lvt l=20n nfin=64
nstage_c11_up line_c11 line_c10 vdd vdd pmos_lvt l=20n nfin=3
nstage_c11_down line_c11 line_c10 vss vss nmos_lvt l=20n nfin=3
nstage_c11_half_up line_c11 line_c10 half_supply vdd pmos_lvt l=20n nfin=3
nstage_c11_half_down line_c11 line_c10 half_ground vss nmos_lvt l=20n nfin=3
nswitch_c11_unit6 line_c11 unit6 load_c11_unit6 vss nmos_lvt l=20n nfin=32
ncap_c11_unit6 vdd load_c11_unit6 vdd vdd pmos_lvt l=20n nfin=64
* stage 12
nstage_t12_up line_t12 line_t11 vdd vdd pmos_lvt l=20n nfin=3
nstage_t12_down line_t12 line_t11 vss vss nmos_lvt l=20n nfin=3
nstage_t12_half_up line_t12 line_t11 half_supply vdd pmos_lvt l=20n nfin=3
nstage_t12_half_down line_t12 line_t11 half_ground vss nmos_lvt l=20n nfin=3
nswitch_t12_unit6 line_t12 unit6 load_t12_unit6 vss nmos_lvt l=20n nfin=32
ncap_t12_unit6 vdd load_t12_unit6 vdd vdd pmos_lvt l=20n nfin=64
nstage_c12_up line_c12 line_c11 vdd vdd pmos_lvt l=20n nfin=3
nstage_c12_down line_c12 line_c11 vss vss nmos_lvt l=20n nfin=3
nstage_c12_half_up line_c12 line_c11 half_supply vdd pmos_lvt l=20n nfin=3
nstage_c12_half_down line_c12 line_c11 half_ground vss nmos_lvt l=20n nfin=3
nswitch_c12_unit6 line_c12 unit6 load_c12_unit6 vss nmos_lvt l=20n nfin=32
ncap_c12_unit6 vdd load_c12_unit6 vdd vdd pmos_lvt l=20n nfin=64
* stage 13
nstage_t13_up line_t13 line_t12 vdd vdd pmos_lvt l=20n nfin=3
nstage_t13_down line_t13 line_t12 vss vss nmos_lvt l=20n nfin=3
nstage_t13_half_up line_t13 line_t12 half_supply vdd pmos_lvt l=20n nfin=3
nstage_t13_half_down line_t13 line_t12 half_ground vss nmos_lvt l=20n nfin=3
nswitch_t13_unit7 line_t13 unit7 load_t13_unit7 vss nmos_lvt l=20n nfin=32
ncap_t13_unit7 vdd load_t13_unit7 vdd vdd pmos_lvt l=20n nfin=64
nswitch_t13_bit0 line_t13 code0 load_t13_bit0 vss nmos_lvt l=20n nfin=1
ncap_t13_bit0 vdd load_t13_bit0 vdd vdd pmos_lvt l=20n nfin=2
nswitch_t13_bit1 line_t13 code1 load_t13_bit1 vss nmos_lvt l=20n nfin=2
ncap_t13_bit1 vdd load_t13_bit1 vdd vdd pmos_lvt l=20n nfin=4
nswitch_t13_bit2 line_t13 code2 load_t13_bit2 vss nmos_lvt l=20n nfin=4
ncap_t13_bit2 vdd load_t13_bit2 vdd vdd pmos_lvt l=20n nfin=8
nswitch_t13_bit3 line_t13 code3 load_t13_bit3 vss nmos_lvt l=20n nfin=8
ncap_t13_bit3 vdd load_t13_bit3 vdd vdd pmos_lvt l=20n nfin=16
nswitch_t13_bit4 line_t13 code4 load_t13_bit4 vss nmos_lvt l=20n nfin=16
ncap_t13_bit4 vdd load_t13_bit4 vdd vdd pmos_lvt l=20n nfin=32
nstage_c13_up line_c13 line_c12 vdd vdd pmos_lvt l=20n nfin=3
nstage_c13_down line_c13 line_c12 vss vss nmos_lvt l=20n nfin=3
nstage_c13_half_up line_c13 line_c12 half_supply vdd pmos_lvt l=20n nfin=3
nstage_c13_half_down line_c13 line_c12 half_ground vss nmos_lvt l=20n nfin=3
nswitch_c13_unit7 line_c13 unit7 load_c13_unit7 vss nmos_lvt l=20n nfin=32
ncap_c13_unit7 vdd load_c13_unit7 vdd vdd pmos_lvt l=20n nfin=64
nswitch_c13_bit0 line_c13 code0 load_c13_bit0 vss nmos_lvt l=20n nfin=1
ncap_c13_bit0 vdd load_c13_bit0 vdd vdd pmos_lvt l=20n nfin=2
nswitch_c13_bit1 line_c13 code1 load_c13_bit1 vss nmos_lvt l=20n nfin=2
ncap_c13_bit1 vdd load_c13_bit1 vdd vdd pmos_lvt l=20n nfin=4
nswitch_c13_bit2 line_c13 code2 load_c13_bit2 vss nmos_lvt l=20n nfin=4
ncap_c13_bit2 vdd load_c13_bit2 vdd vdd pmos_lvt l=20n nfin=8
nswitch_c13_bit3 line_c13 code3 load_c13_bit3 vss nmos_lvt l=20n nfin=8
ncap_c13_bit3 vdd load_c13_bit3 vdd vdd pmos_lvt l=20n nfin=16
nswitch_c13_bit4 line_c13 code4 load_c13_bit4 vss nmos_lvt l=20n nfin=16
ncap_c13_bit4 vdd load_c13_bit4 vdd vdd pmos_lvt l=20n nfin=32
* stage 14
nstage_t14_up line_t14 line_t13 vdd vdd pmos_lvt l=20n nfin=3
nstage_t14_down line_t14 line_t13 vss vss nmos_lvt l=20n nfin=3
nstage_t14_half_up line_t14 line_t13 half_supply vdd pmos_lvt l=20n nfin=3
nstage_t14_half_down line_t14 line_t13 half_ground vss nmos_lvt l=20n nfin=3
nswitch_t14_unit7 line_t14 unit7 load_t14_unit7 vss nmos_lvt l=20n nfin=32
ncap_t14_unit7 vdd load_t14_unit7 vdd vdd pmos_lvt l=20n nfin=64
nswitch_t14_bit0 line_t14 code0 load_t14_bit0 vss nmos_lvt l=20n nfin=1
ncap_t14_bit0 vdd load_t14_bit0 vdd vdd pmos_lvt l=20n nfin=2
nswitch_t14_bit1 line_t14 code1 load_t14_bit1 vss nmos_lvt l=20n nfin=2
ncap_t14_bit1 vdd load_t14_bit1 vdd vdd pmos_lvt l=20n nfin=4
nswitch_t14_bit2 line_t14 code2 load_t14_bit2 vss nmos_lvt l=20n nfin=4
ncap_t14_bit2 vdd load_t14_bit2 vdd vdd pmos_lvt l=20n nfin=8
nswitch_t14_bit3 line_t14 code3 load_t14_bit3 vss nmos_lvt l=20n nfin=8
ncap_t14_bit3 vdd load_t14_bit3 vdd vdd pmos_lvt l=20n nfin=16
nswitch_t14_bit4 line_t14 code4 load_t14_bit4 vss nmos_lvt l=20n nfin=16
ncap_t14_bit4 vdd load_t14_bit4 vdd vdd pmos_lvt l=20n nfin=32
nstage_c14_up line_c14 line_c13 vdd vdd pmos_lvt l=20n nfin=3
nstage_c14_down line_c14 line_c13 vss vss nmos_lvt l=20n nfin=3
nstage_c14_half_up line_c14 line_c13 half_supply vdd pmos_lvt l=20n nfin=3
nstage_c14_half_down line_c14 line_c13 half_ground vss nmos_lvt l=20n nfin=3
nswitch_c14_unit7 line_c14 unit7 load_c14_unit7 vss nmos_lvt l=20n nfin=32
ncap_c14_unit7 vdd load_c14_unit7 vdd vdd pmos_lvt l=20n nfin=64
nswitch_c14_bit0 line_c14 code0 load_c14_bit0 vss nmos_lvt l=20n nfin=1
ncap_c14_bit0 vdd load_c14_bit0 vdd vdd pmos_lvt l=20n nfin=2
nswitch_c14_bit1 line_c14 code1 load_c14_bit1 vss nmos_lvt l=20n nfin=2
ncap_c14_bit1 vdd load_c14_bit1 vdd vdd pmos_lvt l=20n nfin=4
nswitch_c14_bit2 line_c14 code2 load_c14_bit2 vss nmos_lvt l=20n nfin=4
ncap_c14_bit2 vdd load_c14_bit2 vdd vdd pmos_lvt l=20n nfin=8
nswitch_c14_bit3 line_c14 code3 load_c14_bit3 vss nmos_lvt l=20n nfin=8
ncap_c14_bit3 vdd load_c14_bit3 vdd vdd pmos_lvt l=20n nfin=16
nswitch_c14_bit4 line_c14 code4 load_c14_bit4 vss nmos_lvt l=20n nfin=16
ncap_c14_bit4 vdd load_c14_bit4 vdd vdd pmos_lvt l=20n nfin=32
* outputs, crossed because the chains invert 15 times
* p 6, n 4 fins: 6 fF of divider and wire, pmos wider to centre the duty cycle
nout_t_up ckob line_t14 vdd vdd pmos_lvt l=20n nfin=6
nout_t_down ckob line_t14 vss vss nmos_lvt l=20n nfin=4
nout_c_up cko line_c14 vdd vdd pmos_lvt l=20n nfin=6
nout_c_down cko line_c14 vss vss nmos_lvt l=20n nfin=4

* wire loads
cw_code5_n code5_n vss {0.15f*wire*cscale}
cw_code6_n code6_n vss {0.15f*wire*cscale}
cw_code7_n code7_n vss {0.15f*wire*cscale}
cw_unit1_stack0 unit1_stack0 vss {0.15f*wire*cscale}
cw_unit1_stack1 unit1_stack1 vss {0.15f*wire*cscale}
cw_unit2_stack0 unit2_stack0 vss {0.15f*wire*cscale}
cw_unit3_stack0 unit3_stack0 vss {0.15f*wire*cscale}
cw_unit3_stack1 unit3_stack1 vss {0.15f*wire*cscale}
cw_unit5_stack0 unit5_stack0 vss {0.15f*wire*cscale}
cw_unit5_stack1 unit5_stack1 vss {0.15f*wire*cscale}
cw_unit6_stack0 unit6_stack0 vss {0.15f*wire*cscale}
cw_unit7_stack0 unit7_stack0 vss {0.15f*wire*cscale}
cw_unit7_stack1 unit7_stack1 vss {0.15f*wire*cscale}
cw_unit1 unit1 vss {0.15f*wire*cscale}
cw_unit2 unit2 vss {0.15f*wire*cscale}
cw_unit3 unit3 vss {0.15f*wire*cscale}
cw_unit5 unit5 vss {0.15f*wire*cscale}
cw_unit6 unit6 vss {0.15f*wire*cscale}
cw_unit7 unit7 vss {0.15f*wire*cscale}
cw_half_n half_n vss {0.15f*wire*cscale}
cw_half_supply half_supply vss {0.15f*wire*cscale}
cw_half_ground half_ground vss {0.15f*wire*cscale}
cw_line_t1 line_t1 vss {0.15f*wire*cscale}
cw_load_t1_unit1 load_t1_unit1 vss {0.15f*wire*cscale}
cw_line_c1 line_c1 vss {0.15f*wire*cscale}
cw_load_c1_unit1 load_c1_unit1 vss {0.15f*wire*cscale}
cw_line_t2 line_t2 vss {0.15f*wire*cscale}
cw_load_t2_unit1 load_t2_unit1 vss {0.15f*wire*cscale}
cw_line_c2 line_c2 vss {0.15f*wire*cscale}
cw_load_c2_unit1 load_c2_unit1 vss {0.15f*wire*cscale}
cw_line_t3 line_t3 vss {0.15f*wire*cscale}
cw_load_t3_unit2 load_t3_unit2 vss {0.15f*wire*cscale}
cw_line_c3 line_c3 vss {0.15f*wire*cscale}
cw_load_c3_unit2 load_c3_unit2 vss {0.15f*wire*cscale}
cw_line_t4 line_t4 vss {0.15f*wire*cscale}
cw_load_t4_unit2 load_t4_unit2 vss {0.15f*wire*cscale}
cw_line_c4 line_c4 vss {0.15f*wire*cscale}
cw_load_c4_unit2 load_c4_unit2 vss {0.15f*wire*cscale}
cw_line_t5 line_t5 vss {0.15f*wire*cscale}
cw_load_t5_unit3 load_t5_unit3 vss {0.15f*wire*cscale}
cw_line_c5 line_c5 vss {0.15f*wire*cscale}
cw_load_c5_unit3 load_c5_unit3 vss {0.15f*wire*cscale}
cw_line_t6 line_t6 vss {0.15f*wire*cscale}
cw_load_t6_unit3 load_t6_unit3 vss {0.15f*wire*cscale}
cw_line_c6 line_c6 vss {0.15f*wire*cscale}
cw_load_c6_unit3 load_c6_unit3 vss {0.15f*wire*cscale}
cw_line_t7 line_t7 vss {0.15f*wire*cscale}
cw_load_t7_unit4 load_t7_unit4 vss {0.15f*wire*cscale}
cw_line_c7 line_c7 vss {0.15f*wire*cscale}
cw_load_c7_unit4 load_c7_unit4 vss {0.15f*wire*cscale}
cw_line_t8 line_t8 vss {0.15f*wire*cscale}
cw_load_t8_unit4 load_t8_unit4 vss {0.15f*wire*cscale}
cw_line_c8 line_c8 vss {0.15f*wire*cscale}
cw_load_c8_unit4 load_c8_unit4 vss {0.15f*wire*cscale}
cw_line_t9 line_t9 vss {0.15f*wire*cscale}
cw_load_t9_unit5 load_t9_unit5 vss {0.15f*wire*cscale}
cw_line_c9 line_c9 vss {0.15f*wire*cscale}
cw_load_c9_unit5 load_c9_unit5 vss {0.15f*wire*cscale}
cw_line_t10 line_t10 vss {0.15f*wire*cscale}
cw_load_t10_unit5 load_t10_unit5 vss {0.15f*wire*cscale}
cw_line_c10 line_c10 vss {0.15f*wire*cscale}
cw_load_c10_unit5 load_c10_unit5 vss {0.15f*wire*cscale}
cw_line_t11 line_t11 vss {0.15f*wire*cscale}
cw_load_t11_unit6 load_t11_unit6 vss {0.15f*wire*cscale}
cw_line_c11 line_c11 vss {0.15f*wire*cscale}
cw_load_c11_unit6 load_c11_unit6 vss {0.15f*wire*cscale}
cw_line_t12 line_t12 vss {0.15f*wire*cscale}
cw_load_t12_unit6 load_t12_unit6 vss {0.15f*wire*cscale}
cw_line_c12 line_c12 vss {0.15f*wire*cscale}
cw_load_c12_unit6 load_c12_unit6 vss {0.15f*wire*cscale}
cw_line_t13 line_t13 vss {0.15f*wire*cscale}
cw_load_t13_unit7 load_t13_unit7 vss {0.15f*wire*cscale}
cw_load_t13_bit0 load_t13_bit0 vss {0.15f*wire*cscale}
cw_load_t13_bit1 load_t13_bit1 vss {0.15f*wire*cscale}
cw_load_t13_bit2 load_t13_bit2 vss {0.15f*wire*cscale}
cw_load_t13_bit3 load_t13_bit3 vss {0.15f*wire*cscale}
cw_load_t13_bit4 load_t13_bit4 vss {0.15f*wire*cscale}
cw_line_c13 line_c13 vss {0.15f*wire*cscale}
cw_load_c13_unit7 load_c13_unit7 vss {0.15f*wire*cscale}
cw_load_c13_bit0 load_c13_bit0 vss {0.15f*wire*cscale}
cw_load_c13_bit1 load_c13_bit1 vss {0.15f*wire*cscale}
cw_load_c13_bit2 load_c13_bit2 vss {0.15f*wire*cscale}
cw_load_c13_bit3 load_c13_bit3 vss {0.15f*wire*cscale}
cw_load_c13_bit4 load_c13_bit4 vss {0.15f*wire*cscale}
cw_line_t14 line_t14 vss {0.15f*wire*cscale}
cw_load_t14_unit7 load_t14_unit7 vss {0.15f*wire*cscale}
cw_load_t14_bit0 load_t14_bit0 vss {0.15f*wire*cscale}
cw_load_t14_bit1 load_t14_bit1 vss {0.15f*wire*cscale}
cw_load_t14_bit2 load_t14_bit2 vss {0.15f*wire*cscale}
cw_load_t14_bit3 load_t14_bit3 vss {0.15f*wire*cscale}
cw_load_t14_bit4 load_t14_bit4 vss {0.15f*wire*cscale}
cw_line_c14 line_c14 vss {0.15f*wire*cscale}
cw_load_c14_unit7 load_c14_unit7 vss {0.15f*wire*cscale}
cw_load_c14_bit0 load_c14_bit0 vss {0.15f*wire*cscale}
cw_load_c14_bit1 load_c14_bit1 vss {0.15f*wire*cscale}
cw_load_c14_bit2 load_c14_bit2 vss {0.15f*wire*cscale}
cw_load_c14_bit3 load_c14_bit3 vss {0.15f*wire*cscale}
cw_load_c14_bit4 load_c14_bit4 vss {0.15f*wire*cscale}
cw_cko cko vss {0.15f*wire*cscale}
cw_ckob ckob vss {0.15f*wire*cscale}
.ends delay_line
