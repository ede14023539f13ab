* delay_line: differential delay line with switched MOS-gate loads
.subckt delay_line vdd vss cki ckib code0 code1 code2 code3 code4 code5 code6 code7 half cko ckob
*
* Two equal chains, t from cki and c from ckib, each an input buffer, 16 stages, a
* predriver and a driver. The chains invert 19 times, so the c chain drives cko and the t
* chain ckob. Loads sit on eight pairs of adjacent stage outputs (1 and 2, 3 and 4, ...),
* equal on both nodes of a pair, so each clock edge meets one rising and one falling loaded
* node. A load is an NMOS switch with a PMOS gate capacitor behind it. Pairs 1 to 7 hold
* thermometer units 1 to 7 and pair 8 holds the binary bits, so a code change that moves no
* unit changes only the last pair, which the bench relies on.
* A loaded node still rises more slowly than it falls, because the switch lets its load
* follow the node only up to about 0.5 V (0.53 V at tt and 0.51 V at ss in static runs at
* code 255). Both chains suffer it alike, so their edges stay complementary while each
* chain's duty cycle shifts. Cross-coupled inverters between the chains at the predriver
* and at the outputs make cko and ckob cross together, which cancels that shift along with
* any duty error of cki and ckib that the two share.
* Every stage has a second half whose supply and ground pass through enable devices of its
* own, shared only with the same stage of the other chain, which switches the other way.
* half = 1 turns the second halves off to slow the line at half rate.
*

* thermometer decoder
* 2 to 4 fins: each unit drives its switches within a strobe period
ncode5_invert_up code5_n code5 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ncode5_invert_down code5_n code5 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ncode6_invert_up code6_n code6 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ncode6_invert_down code6_n code6 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ncode7_invert_up code7_n code7 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ncode7_invert_down code7_n code7 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* unit1 = nand3
nunit1_up0 unit1 code7_n vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nunit1_up1 unit1 code6_n vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nunit1_up2 unit1 code5_n vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nunit1_down0 unit1 code7_n unit1_stack0 vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=2.84e-07
nunit1_down1 unit1_stack0 code6_n unit1_stack1 vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.42e-07 pdej=1.42e-07
nunit1_down2 unit1_stack1 code5_n vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=2.84e-07 pdej=1.42e-07
* unit2 = nand2
nunit2_up0 unit2 code7_n vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nunit2_up1 unit2 code6_n vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nunit2_down0 unit2 code7_n unit2_stack0 vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nunit2_down1 unit2_stack0 code6_n vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
* unit3 = not(code7_n and (code6_n or code5_n))
nunit3_up0 unit3 code7_n vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nunit3_up1 unit3 code6_n unit3_stack0 vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nunit3_up2 unit3_stack0 code5_n vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
nunit3_down0 unit3 code7_n unit3_stack1 vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nunit3_down1 unit3_stack1 code6_n vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
nunit3_down2 unit3_stack1 code5_n vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
* unit4 is code7
* unit5 = not(code7_n or (code6_n and code5_n))
nunit5_up0 unit5_stack0 code7_n vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
nunit5_up1 unit5 code6_n unit5_stack0 vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nunit5_up2 unit5 code5_n unit5_stack0 vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nunit5_down0 unit5 code7_n vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nunit5_down1 unit5 code6_n unit5_stack1 vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nunit5_down2 unit5_stack1 code5_n vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
* unit6 = nor2
nunit6_up0 unit6_stack0 code7_n vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
nunit6_up1 unit6 code6_n unit6_stack0 vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nunit6_down0 unit6 code7_n vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nunit6_down1 unit6 code6_n vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* unit7 = nor3
nunit7_up0 unit7_stack0 code7_n vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=2.84e-07 pdej=1.42e-07
nunit7_up1 unit7_stack1 code6_n unit7_stack0 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.42e-07 pdej=1.42e-07
nunit7_up2 unit7 code5_n unit7_stack1 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=2.84e-07
nunit7_down0 unit7 code7_n vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nunit7_down1 unit7 code6_n vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nunit7_down2 unit7 code5_n vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* half rate
* 4 fins: drives the enable gates, static
nhalf_invert_up half_n half vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nhalf_invert_down half_n half vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* input buffers: p 4, n 4 fins, 32 gate fins of stage 1 at fan-out 4
nbuffer_t_up line_t0 cki vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nbuffer_t_down line_t0 cki vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nbuffer_c_up line_c0 ckib vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nbuffer_c_down line_c0 ckib vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* 1 fin each way: aligns the two chains' edges
nalign_t0_up line_c0 line_t0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nalign_t0_down line_c0 line_t0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nalign_c0_up line_t0 line_c0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nalign_c0_down line_t0 line_c0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* stages: p 9, n 7 fins a half, since the kit's PMOS is the weaker device
* enables: 16 fins, one pair a stage for both chains
* loads: capacitor of twice the switch's fins
* units 1 to 7: 85, 78, 79, 79, 78, 78 and 78 fins at their places in the chain, about 33 LSB
* at tt, 34 at ff and 31.5 at ss, where the bits weigh relatively more
* bits: 2, 4, 8, 17 and 35 fins, each outweighs the bits below it despite the wire load of its node
* stage 1
nenable1_up half_supply1 half vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nenable1_down half_ground1 half_n vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nstage_t1_up line_t1 line_t0 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t1_down line_t1 line_t0 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_t1_half_up line_t1 line_t0 half_supply1 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t1_half_down line_t1 line_t0 half_ground1 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_t1_unit1 line_t1 unit1 load_t1_unit1 vss nmos_lvt l=20n nfin=85 asej=7.803e-14 adej=7.803e-14 psej=4.658e-06 pdej=4.658e-06
ncap_t1_unit1 vdd load_t1_unit1 vdd vdd pmos_lvt l=20n nfin=170 asej=1.561e-13 adej=1.561e-13 psej=9.248e-06 pdej=9.248e-06
nstage_c1_up line_c1 line_c0 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c1_down line_c1 line_c0 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_c1_half_up line_c1 line_c0 half_supply1 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c1_half_down line_c1 line_c0 half_ground1 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_c1_unit1 line_c1 unit1 load_c1_unit1 vss nmos_lvt l=20n nfin=85 asej=7.803e-14 adej=7.803e-14 psej=4.658e-06 pdej=4.658e-06
ncap_c1_unit1 vdd load_c1_unit1 vdd vdd pmos_lvt l=20n nfin=170 asej=1.561e-13 adej=1.561e-13 psej=9.248e-06 pdej=9.248e-06
* stage 2
nenable2_up half_supply2 half vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nenable2_down half_ground2 half_n vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nstage_t2_up line_t2 line_t1 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t2_down line_t2 line_t1 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_t2_half_up line_t2 line_t1 half_supply2 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t2_half_down line_t2 line_t1 half_ground2 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_t2_unit1 line_t2 unit1 load_t2_unit1 vss nmos_lvt l=20n nfin=85 asej=7.803e-14 adej=7.803e-14 psej=4.658e-06 pdej=4.658e-06
ncap_t2_unit1 vdd load_t2_unit1 vdd vdd pmos_lvt l=20n nfin=170 asej=1.561e-13 adej=1.561e-13 psej=9.248e-06 pdej=9.248e-06
nstage_c2_up line_c2 line_c1 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c2_down line_c2 line_c1 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_c2_half_up line_c2 line_c1 half_supply2 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c2_half_down line_c2 line_c1 half_ground2 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_c2_unit1 line_c2 unit1 load_c2_unit1 vss nmos_lvt l=20n nfin=85 asej=7.803e-14 adej=7.803e-14 psej=4.658e-06 pdej=4.658e-06
ncap_c2_unit1 vdd load_c2_unit1 vdd vdd pmos_lvt l=20n nfin=170 asej=1.561e-13 adej=1.561e-13 psej=9.248e-06 pdej=9.248e-06
* stage 3
nenable3_up half_supply3 half vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nenable3_down half_ground3 half_n vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nstage_t3_up line_t3 line_t2 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t3_down line_t3 line_t2 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_t3_half_up line_t3 line_t2 half_supply3 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t3_half_down line_t3 line_t2 half_ground3 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_t3_unit2 line_t3 unit2 load_t3_unit2 vss nmos_lvt l=20n nfin=78 asej=7.16e-14 adej=7.16e-14 psej=4.28e-06 pdej=4.28e-06
ncap_t3_unit2 vdd load_t3_unit2 vdd vdd pmos_lvt l=20n nfin=156 asej=1.432e-13 adej=1.432e-13 psej=8.492e-06 pdej=8.492e-06
nstage_c3_up line_c3 line_c2 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c3_down line_c3 line_c2 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_c3_half_up line_c3 line_c2 half_supply3 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c3_half_down line_c3 line_c2 half_ground3 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_c3_unit2 line_c3 unit2 load_c3_unit2 vss nmos_lvt l=20n nfin=78 asej=7.16e-14 adej=7.16e-14 psej=4.28e-06 pdej=4.28e-06
ncap_c3_unit2 vdd load_c3_unit2 vdd vdd pmos_lvt l=20n nfin=156 asej=1.432e-13 adej=1.432e-13 psej=8.492e-06 pdej=8.492e-06
* stage 4
nenable4_up half_supply4 half vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nenable4_down half_ground4 half_n vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nstage_t4_up line_t4 line_t3 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t4_down line_t4 line_t3 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_t4_half_up line_t4 line_t3 half_supply4 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t4_half_down line_t4 line_t3 half_ground4 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_t4_unit2 line_t4 unit2 load_t4_unit2 vss nmos_lvt l=20n nfin=78 asej=7.16e-14 adej=7.16e-14 psej=4.28e-06 pdej=4.28e-06
ncap_t4_unit2 vdd load_t4_unit2 vdd vdd pmos_lvt l=20n nfin=156 asej=1.432e-13 adej=1.432e-13 psej=8.492e-06 pdej=8.492e-06
nstage_c4_up line_c4 line_c3 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c4_down line_c4 line_c3 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_c4_half_up line_c4 line_c3 half_supply4 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c4_half_down line_c4 line_c3 half_ground4 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_c4_unit2 line_c4 unit2 load_c4_unit2 vss nmos_lvt l=20n nfin=78 asej=7.16e-14 adej=7.16e-14 psej=4.28e-06 pdej=4.28e-06
ncap_c4_unit2 vdd load_c4_unit2 vdd vdd pmos_lvt l=20n nfin=156 asej=1.432e-13 adej=1.432e-13 psej=8.492e-06 pdej=8.492e-06
* stage 5
nenable5_up half_supply5 half vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nenable5_down half_ground5 half_n vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nstage_t5_up line_t5 line_t4 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t5_down line_t5 line_t4 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_t5_half_up line_t5 line_t4 half_supply5 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t5_half_down line_t5 line_t4 half_ground5 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_t5_unit3 line_t5 unit3 load_t5_unit3 vss nmos_lvt l=20n nfin=79 asej=7.252e-14 adej=7.252e-14 psej=4.334e-06 pdej=4.334e-06
ncap_t5_unit3 vdd load_t5_unit3 vdd vdd pmos_lvt l=20n nfin=158 asej=1.45e-13 adej=1.45e-13 psej=8.6e-06 pdej=8.6e-06
nstage_c5_up line_c5 line_c4 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c5_down line_c5 line_c4 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_c5_half_up line_c5 line_c4 half_supply5 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c5_half_down line_c5 line_c4 half_ground5 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_c5_unit3 line_c5 unit3 load_c5_unit3 vss nmos_lvt l=20n nfin=79 asej=7.252e-14 adej=7.252e-14 psej=4.334e-06 pdej=4.334e-06
ncap_c5_unit3 vdd load_c5_unit3 vdd vdd pmos_lvt l=20n nfin=158 asej=1.45e-13 adej=1.45e-13 psej=8.6e-06 pdej=8.6e-06
* stage 6
nenable6_up half_supply6 half vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nenable6_down half_ground6 half_n vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nstage_t6_up line_t6 line_t5 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t6_down line_t6 line_t5 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_t6_half_up line_t6 line_t5 half_supply6 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t6_half_down line_t6 line_t5 half_ground6 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_t6_unit3 line_t6 unit3 load_t6_unit3 vss nmos_lvt l=20n nfin=79 asej=7.252e-14 adej=7.252e-14 psej=4.334e-06 pdej=4.334e-06
ncap_t6_unit3 vdd load_t6_unit3 vdd vdd pmos_lvt l=20n nfin=158 asej=1.45e-13 adej=1.45e-13 psej=8.6e-06 pdej=8.6e-06
nstage_c6_up line_c6 line_c5 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c6_down line_c6 line_c5 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_c6_half_up line_c6 line_c5 half_supply6 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c6_half_down line_c6 line_c5 half_ground6 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_c6_unit3 line_c6 unit3 load_c6_unit3 vss nmos_lvt l=20n nfin=79 asej=7.252e-14 adej=7.252e-14 psej=4.334e-06 pdej=4.334e-06
ncap_c6_unit3 vdd load_c6_unit3 vdd vdd pmos_lvt l=20n nfin=158 asej=1.45e-13 adej=1.45e-13 psej=8.6e-06 pdej=8.6e-06
* stage 7
nenable7_up half_supply7 half vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nenable7_down half_ground7 half_n vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nstage_t7_up line_t7 line_t6 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t7_down line_t7 line_t6 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_t7_half_up line_t7 line_t6 half_supply7 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t7_half_down line_t7 line_t6 half_ground7 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_t7_unit4 line_t7 code7 load_t7_unit4 vss nmos_lvt l=20n nfin=79 asej=7.252e-14 adej=7.252e-14 psej=4.334e-06 pdej=4.334e-06
ncap_t7_unit4 vdd load_t7_unit4 vdd vdd pmos_lvt l=20n nfin=158 asej=1.45e-13 adej=1.45e-13 psej=8.6e-06 pdej=8.6e-06
nstage_c7_up line_c7 line_c6 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c7_down line_c7 line_c6 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_c7_half_up line_c7 line_c6 half_supply7 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c7_half_down line_c7 line_c6 half_ground7 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_c7_unit4 line_c7 code7 load_c7_unit4 vss nmos_lvt l=20n nfin=79 asej=7.252e-14 adej=7.252e-14 psej=4.334e-06 pdej=4.334e-06
ncap_c7_unit4 vdd load_c7_unit4 vdd vdd pmos_lvt l=20n nfin=158 asej=1.45e-13 adej=1.45e-13 psej=8.6e-06 pdej=8.6e-06
* stage 8
nenable8_up half_supply8 half vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nenable8_down half_ground8 half_n vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nstage_t8_up line_t8 line_t7 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t8_down line_t8 line_t7 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_t8_half_up line_t8 line_t7 half_supply8 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t8_half_down line_t8 line_t7 half_ground8 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_t8_unit4 line_t8 code7 load_t8_unit4 vss nmos_lvt l=20n nfin=79 asej=7.252e-14 adej=7.252e-14 psej=4.334e-06 pdej=4.334e-06
ncap_t8_unit4 vdd load_t8_unit4 vdd vdd pmos_lvt l=20n nfin=158 asej=1.45e-13 adej=1.45e-13 psej=8.6e-06 pdej=8.6e-06
nstage_c8_up line_c8 line_c7 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c8_down line_c8 line_c7 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_c8_half_up line_c8 line_c7 half_supply8 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c8_half_down line_c8 line_c7 half_ground8 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_c8_unit4 line_c8 code7 load_c8_unit4 vss nmos_lvt l=20n nfin=79 asej=7.252e-14 adej=7.252e-14 psej=4.334e-06 pdej=4.334e-06
ncap_c8_unit4 vdd load_c8_unit4 vdd vdd pmos_lvt l=20n nfin=158 asej=1.45e-13 adej=1.45e-13 psej=8.6e-06 pdej=8.6e-06
* stage 9
nenable9_up half_supply9 half vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nenable9_down half_ground9 half_n vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nstage_t9_up line_t9 line_t8 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t9_down line_t9 line_t8 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_t9_half_up line_t9 line_t8 half_supply9 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t9_half_down line_t9 line_t8 half_ground9 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_t9_unit5 line_t9 unit5 load_t9_unit5 vss nmos_lvt l=20n nfin=78 asej=7.16e-14 adej=7.16e-14 psej=4.28e-06 pdej=4.28e-06
ncap_t9_unit5 vdd load_t9_unit5 vdd vdd pmos_lvt l=20n nfin=156 asej=1.432e-13 adej=1.432e-13 psej=8.492e-06 pdej=8.492e-06
nstage_c9_up line_c9 line_c8 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c9_down line_c9 line_c8 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_c9_half_up line_c9 line_c8 half_supply9 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c9_half_down line_c9 line_c8 half_ground9 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_c9_unit5 line_c9 unit5 load_c9_unit5 vss nmos_lvt l=20n nfin=78 asej=7.16e-14 adej=7.16e-14 psej=4.28e-06 pdej=4.28e-06
ncap_c9_unit5 vdd load_c9_unit5 vdd vdd pmos_lvt l=20n nfin=156 asej=1.432e-13 adej=1.432e-13 psej=8.492e-06 pdej=8.492e-06
* stage 10
nenable10_up half_supply10 half vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nenable10_down half_ground10 half_n vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nstage_t10_up line_t10 line_t9 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t10_down line_t10 line_t9 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_t10_half_up line_t10 line_t9 half_supply10 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t10_half_down line_t10 line_t9 half_ground10 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_t10_unit5 line_t10 unit5 load_t10_unit5 vss nmos_lvt l=20n nfin=78 asej=7.16e-14 adej=7.16e-14 psej=4.28e-06 pdej=4.28e-06
ncap_t10_unit5 vdd load_t10_unit5 vdd vdd pmos_lvt l=20n nfin=156 asej=1.432e-13 adej=1.432e-13 psej=8.492e-06 pdej=8.492e-06
nstage_c10_up line_c10 line_c9 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c10_down line_c10 line_c9 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_c10_half_up line_c10 line_c9 half_supply10 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c10_half_down line_c10 line_c9 half_ground10 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_c10_unit5 line_c10 unit5 load_c10_unit5 vss nmos_lvt l=20n nfin=78 asej=7.16e-14 adej=7.16e-14 psej=4.28e-06 pdej=4.28e-06
ncap_c10_unit5 vdd load_c10_unit5 vdd vdd pmos_lvt l=20n nfin=156 asej=1.432e-13 adej=1.432e-13 psej=8.492e-06 pdej=8.492e-06
* stage 11
nenable11_up half_supply11 half vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nenable11_down half_ground11 half_n vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nstage_t11_up line_t11 line_t10 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t11_down line_t11 line_t10 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_t11_half_up line_t11 line_t10 half_supply11 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t11_half_down line_t11 line_t10 half_ground11 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_t11_unit6 line_t11 unit6 load_t11_unit6 vss nmos_lvt l=20n nfin=78 asej=7.16e-14 adej=7.16e-14 psej=4.28e-06 pdej=4.28e-06
ncap_t11_unit6 vdd load_t11_unit6 vdd vdd pmos_lvt l=20n nfin=156 asej=1.432e-13 adej=1.432e-13 psej=8.492e-06 pdej=8.492e-06
nstage_c11_up line_c11 line_c10 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c11_down line_c11 line_c10 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_c11_half_up line_c11 line_c10 half_supply11 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c11_half_down line_c11 line_c10 half_ground11 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_c11_unit6 line_c11 unit6 load_c11_unit6 vss nmos_lvt l=20n nfin=78 asej=7.16e-14 adej=7.16e-14 psej=4.28e-06 pdej=4.28e-06
ncap_c11_unit6 vdd load_c11_unit6 vdd vdd pmos_lvt l=20n nfin=156 asej=1.432e-13 adej=1.432e-13 psej=8.492e-06 pdej=8.492e-06
* stage 12
nenable12_up half_supply12 half vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nenable12_down half_ground12 half_n vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nstage_t12_up line_t12 line_t11 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t12_down line_t12 line_t11 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_t12_half_up line_t12 line_t11 half_supply12 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t12_half_down line_t12 line_t11 half_ground12 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_t12_unit6 line_t12 unit6 load_t12_unit6 vss nmos_lvt l=20n nfin=78 asej=7.16e-14 adej=7.16e-14 psej=4.28e-06 pdej=4.28e-06
ncap_t12_unit6 vdd load_t12_unit6 vdd vdd pmos_lvt l=20n nfin=156 asej=1.432e-13 adej=1.432e-13 psej=8.492e-06 pdej=8.492e-06
nstage_c12_up line_c12 line_c11 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c12_down line_c12 line_c11 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_c12_half_up line_c12 line_c11 half_supply12 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c12_half_down line_c12 line_c11 half_ground12 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_c12_unit6 line_c12 unit6 load_c12_unit6 vss nmos_lvt l=20n nfin=78 asej=7.16e-14 adej=7.16e-14 psej=4.28e-06 pdej=4.28e-06
ncap_c12_unit6 vdd load_c12_unit6 vdd vdd pmos_lvt l=20n nfin=156 asej=1.432e-13 adej=1.432e-13 psej=8.492e-06 pdej=8.492e-06
* stage 13
nenable13_up half_supply13 half vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nenable13_down half_ground13 half_n vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nstage_t13_up line_t13 line_t12 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t13_down line_t13 line_t12 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_t13_half_up line_t13 line_t12 half_supply13 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t13_half_down line_t13 line_t12 half_ground13 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_t13_unit7 line_t13 unit7 load_t13_unit7 vss nmos_lvt l=20n nfin=78 asej=7.16e-14 adej=7.16e-14 psej=4.28e-06 pdej=4.28e-06
ncap_t13_unit7 vdd load_t13_unit7 vdd vdd pmos_lvt l=20n nfin=156 asej=1.432e-13 adej=1.432e-13 psej=8.492e-06 pdej=8.492e-06
nstage_c13_up line_c13 line_c12 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c13_down line_c13 line_c12 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_c13_half_up line_c13 line_c12 half_supply13 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c13_half_down line_c13 line_c12 half_ground13 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_c13_unit7 line_c13 unit7 load_c13_unit7 vss nmos_lvt l=20n nfin=78 asej=7.16e-14 adej=7.16e-14 psej=4.28e-06 pdej=4.28e-06
ncap_c13_unit7 vdd load_c13_unit7 vdd vdd pmos_lvt l=20n nfin=156 asej=1.432e-13 adej=1.432e-13 psej=8.492e-06 pdej=8.492e-06
* stage 14
nenable14_up half_supply14 half vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nenable14_down half_ground14 half_n vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nstage_t14_up line_t14 line_t13 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t14_down line_t14 line_t13 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_t14_half_up line_t14 line_t13 half_supply14 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t14_half_down line_t14 line_t13 half_ground14 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_t14_unit7 line_t14 unit7 load_t14_unit7 vss nmos_lvt l=20n nfin=78 asej=7.16e-14 adej=7.16e-14 psej=4.28e-06 pdej=4.28e-06
ncap_t14_unit7 vdd load_t14_unit7 vdd vdd pmos_lvt l=20n nfin=156 asej=1.432e-13 adej=1.432e-13 psej=8.492e-06 pdej=8.492e-06
nstage_c14_up line_c14 line_c13 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c14_down line_c14 line_c13 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_c14_half_up line_c14 line_c13 half_supply14 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c14_half_down line_c14 line_c13 half_ground14 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_c14_unit7 line_c14 unit7 load_c14_unit7 vss nmos_lvt l=20n nfin=78 asej=7.16e-14 adej=7.16e-14 psej=4.28e-06 pdej=4.28e-06
ncap_c14_unit7 vdd load_c14_unit7 vdd vdd pmos_lvt l=20n nfin=156 asej=1.432e-13 adej=1.432e-13 psej=8.492e-06 pdej=8.492e-06
* stage 15
nenable15_up half_supply15 half vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nenable15_down half_ground15 half_n vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nstage_t15_up line_t15 line_t14 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t15_down line_t15 line_t14 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_t15_half_up line_t15 line_t14 half_supply15 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t15_half_down line_t15 line_t14 half_ground15 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_t15_bit0 line_t15 code0 load_t15_bit0 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ncap_t15_bit0 vdd load_t15_bit0 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nswitch_t15_bit1 line_t15 code1 load_t15_bit1 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
ncap_t15_bit1 vdd load_t15_bit1 vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
nswitch_t15_bit2 line_t15 code2 load_t15_bit2 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
ncap_t15_bit2 vdd load_t15_bit2 vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nswitch_t15_bit3 line_t15 code3 load_t15_bit3 vss nmos_lvt l=20n nfin=17 asej=1.561e-14 adej=1.561e-14 psej=9.86e-07 pdej=9.86e-07
ncap_t15_bit3 vdd load_t15_bit3 vdd vdd pmos_lvt l=20n nfin=34 asej=3.121e-14 adej=3.121e-14 psej=1.904e-06 pdej=1.904e-06
nswitch_t15_bit4 line_t15 code4 load_t15_bit4 vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06
ncap_t15_bit4 vdd load_t15_bit4 vdd vdd pmos_lvt l=20n nfin=70 asej=6.426e-14 adej=6.426e-14 psej=3.848e-06 pdej=3.848e-06
nstage_c15_up line_c15 line_c14 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c15_down line_c15 line_c14 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_c15_half_up line_c15 line_c14 half_supply15 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c15_half_down line_c15 line_c14 half_ground15 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_c15_bit0 line_c15 code0 load_c15_bit0 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ncap_c15_bit0 vdd load_c15_bit0 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nswitch_c15_bit1 line_c15 code1 load_c15_bit1 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
ncap_c15_bit1 vdd load_c15_bit1 vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
nswitch_c15_bit2 line_c15 code2 load_c15_bit2 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
ncap_c15_bit2 vdd load_c15_bit2 vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nswitch_c15_bit3 line_c15 code3 load_c15_bit3 vss nmos_lvt l=20n nfin=17 asej=1.561e-14 adej=1.561e-14 psej=9.86e-07 pdej=9.86e-07
ncap_c15_bit3 vdd load_c15_bit3 vdd vdd pmos_lvt l=20n nfin=34 asej=3.121e-14 adej=3.121e-14 psej=1.904e-06 pdej=1.904e-06
nswitch_c15_bit4 line_c15 code4 load_c15_bit4 vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06
ncap_c15_bit4 vdd load_c15_bit4 vdd vdd pmos_lvt l=20n nfin=70 asej=6.426e-14 adej=6.426e-14 psej=3.848e-06 pdej=3.848e-06
* stage 16
nenable16_up half_supply16 half vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nenable16_down half_ground16 half_n vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nstage_t16_up line_t16 line_t15 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t16_down line_t16 line_t15 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_t16_half_up line_t16 line_t15 half_supply16 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_t16_half_down line_t16 line_t15 half_ground16 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_t16_bit0 line_t16 code0 load_t16_bit0 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ncap_t16_bit0 vdd load_t16_bit0 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nswitch_t16_bit1 line_t16 code1 load_t16_bit1 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
ncap_t16_bit1 vdd load_t16_bit1 vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
nswitch_t16_bit2 line_t16 code2 load_t16_bit2 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
ncap_t16_bit2 vdd load_t16_bit2 vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nswitch_t16_bit3 line_t16 code3 load_t16_bit3 vss nmos_lvt l=20n nfin=17 asej=1.561e-14 adej=1.561e-14 psej=9.86e-07 pdej=9.86e-07
ncap_t16_bit3 vdd load_t16_bit3 vdd vdd pmos_lvt l=20n nfin=34 asej=3.121e-14 adej=3.121e-14 psej=1.904e-06 pdej=1.904e-06
nswitch_t16_bit4 line_t16 code4 load_t16_bit4 vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06
ncap_t16_bit4 vdd load_t16_bit4 vdd vdd pmos_lvt l=20n nfin=70 asej=6.426e-14 adej=6.426e-14 psej=3.848e-06 pdej=3.848e-06
nstage_c16_up line_c16 line_c15 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c16_down line_c16 line_c15 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nstage_c16_half_up line_c16 line_c15 half_supply16 vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.54e-07 pdej=5.54e-07
nstage_c16_half_down line_c16 line_c15 half_ground16 vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nswitch_c16_bit0 line_c16 code0 load_c16_bit0 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ncap_c16_bit0 vdd load_c16_bit0 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nswitch_c16_bit1 line_c16 code1 load_c16_bit1 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
ncap_c16_bit1 vdd load_c16_bit1 vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
nswitch_c16_bit2 line_c16 code2 load_c16_bit2 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
ncap_c16_bit2 vdd load_c16_bit2 vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
nswitch_c16_bit3 line_c16 code3 load_c16_bit3 vss nmos_lvt l=20n nfin=17 asej=1.561e-14 adej=1.561e-14 psej=9.86e-07 pdej=9.86e-07
ncap_c16_bit3 vdd load_c16_bit3 vdd vdd pmos_lvt l=20n nfin=34 asej=3.121e-14 adej=3.121e-14 psej=1.904e-06 pdej=1.904e-06
nswitch_c16_bit4 line_c16 code4 load_c16_bit4 vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06
ncap_c16_bit4 vdd load_c16_bit4 vdd vdd pmos_lvt l=20n nfin=70 asej=6.426e-14 adej=6.426e-14 psej=3.848e-06 pdej=3.848e-06
* outputs: predriver p 4, n 4 fins, then a driver for the long net
* driver p 14, n 12 fins: 12 fF of divider and doubled wire at ss, p wider since the kit's PMOS is the weaker
* the chains invert 19 times, so the c chain drives cko and the t chain ckob
npredriver_t_up line_t17 line_t16 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
npredriver_t_down line_t17 line_t16 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
npredriver_c_up line_c17 line_c16 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
npredriver_c_down line_c17 line_c16 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* 3 fins each way: near the predriver's strength, so the chains cross together
nalign_t17_up line_c17 line_t17 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
nalign_t17_down line_c17 line_t17 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
nalign_c17_up line_t17 line_c17 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
nalign_c17_down line_t17 line_c17 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
ndriver_t_up ckob line_t17 vdd vdd pmos_lvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07
ndriver_t_down ckob line_t17 vss vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07
ndriver_c_up cko line_c17 vdd vdd pmos_lvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=8.24e-07 pdej=8.24e-07
ndriver_c_down cko line_c17 vss vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07
* 6 fins each way: about half the driver, aligns cko and ckob
nalign_out_up ckob cko vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nalign_out_down ckob cko vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nalign_outb_up cko ckob vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nalign_outb_down cko ckob vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07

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
cw_half_supply1 half_supply1 vss {0.15f*wire*cscale}
cw_half_ground1 half_ground1 vss {0.15f*wire*cscale}
cw_half_supply2 half_supply2 vss {0.15f*wire*cscale}
cw_half_ground2 half_ground2 vss {0.15f*wire*cscale}
cw_half_supply3 half_supply3 vss {0.15f*wire*cscale}
cw_half_ground3 half_ground3 vss {0.15f*wire*cscale}
cw_half_supply4 half_supply4 vss {0.15f*wire*cscale}
cw_half_ground4 half_ground4 vss {0.15f*wire*cscale}
cw_half_supply5 half_supply5 vss {0.15f*wire*cscale}
cw_half_ground5 half_ground5 vss {0.15f*wire*cscale}
cw_half_supply6 half_supply6 vss {0.15f*wire*cscale}
cw_half_ground6 half_ground6 vss {0.15f*wire*cscale}
cw_half_supply7 half_supply7 vss {0.15f*wire*cscale}
cw_half_ground7 half_ground7 vss {0.15f*wire*cscale}
cw_half_supply8 half_supply8 vss {0.15f*wire*cscale}
cw_half_ground8 half_ground8 vss {0.15f*wire*cscale}
cw_half_supply9 half_supply9 vss {0.15f*wire*cscale}
cw_half_ground9 half_ground9 vss {0.15f*wire*cscale}
cw_half_supply10 half_supply10 vss {0.15f*wire*cscale}
cw_half_ground10 half_ground10 vss {0.15f*wire*cscale}
cw_half_supply11 half_supply11 vss {0.15f*wire*cscale}
cw_half_ground11 half_ground11 vss {0.15f*wire*cscale}
cw_half_supply12 half_supply12 vss {0.15f*wire*cscale}
cw_half_ground12 half_ground12 vss {0.15f*wire*cscale}
cw_half_supply13 half_supply13 vss {0.15f*wire*cscale}
cw_half_ground13 half_ground13 vss {0.15f*wire*cscale}
cw_half_supply14 half_supply14 vss {0.15f*wire*cscale}
cw_half_ground14 half_ground14 vss {0.15f*wire*cscale}
cw_half_supply15 half_supply15 vss {0.15f*wire*cscale}
cw_half_ground15 half_ground15 vss {0.15f*wire*cscale}
cw_half_supply16 half_supply16 vss {0.15f*wire*cscale}
cw_half_ground16 half_ground16 vss {0.15f*wire*cscale}
cw_line_t0 line_t0 vss {0.15f*wire*cscale}
cw_line_c0 line_c0 vss {0.15f*wire*cscale}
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
cw_line_c13 line_c13 vss {0.15f*wire*cscale}
cw_load_c13_unit7 load_c13_unit7 vss {0.15f*wire*cscale}
cw_line_t14 line_t14 vss {0.15f*wire*cscale}
cw_load_t14_unit7 load_t14_unit7 vss {0.15f*wire*cscale}
cw_line_c14 line_c14 vss {0.15f*wire*cscale}
cw_load_c14_unit7 load_c14_unit7 vss {0.15f*wire*cscale}
cw_line_t15 line_t15 vss {0.15f*wire*cscale}
cw_load_t15_bit0 load_t15_bit0 vss {0.15f*wire*cscale}
cw_load_t15_bit1 load_t15_bit1 vss {0.15f*wire*cscale}
cw_load_t15_bit2 load_t15_bit2 vss {0.15f*wire*cscale}
cw_load_t15_bit3 load_t15_bit3 vss {0.15f*wire*cscale}
cw_load_t15_bit4 load_t15_bit4 vss {0.15f*wire*cscale}
cw_line_c15 line_c15 vss {0.15f*wire*cscale}
cw_load_c15_bit0 load_c15_bit0 vss {0.15f*wire*cscale}
cw_load_c15_bit1 load_c15_bit1 vss {0.15f*wire*cscale}
cw_load_c15_bit2 load_c15_bit2 vss {0.15f*wire*cscale}
cw_load_c15_bit3 load_c15_bit3 vss {0.15f*wire*cscale}
cw_load_c15_bit4 load_c15_bit4 vss {0.15f*wire*cscale}
cw_line_t16 line_t16 vss {0.15f*wire*cscale}
cw_load_t16_bit0 load_t16_bit0 vss {0.15f*wire*cscale}
cw_load_t16_bit1 load_t16_bit1 vss {0.15f*wire*cscale}
cw_load_t16_bit2 load_t16_bit2 vss {0.15f*wire*cscale}
cw_load_t16_bit3 load_t16_bit3 vss {0.15f*wire*cscale}
cw_load_t16_bit4 load_t16_bit4 vss {0.15f*wire*cscale}
cw_line_c16 line_c16 vss {0.15f*wire*cscale}
cw_load_c16_bit0 load_c16_bit0 vss {0.15f*wire*cscale}
cw_load_c16_bit1 load_c16_bit1 vss {0.15f*wire*cscale}
cw_load_c16_bit2 load_c16_bit2 vss {0.15f*wire*cscale}
cw_load_c16_bit3 load_c16_bit3 vss {0.15f*wire*cscale}
cw_load_c16_bit4 load_c16_bit4 vss {0.15f*wire*cscale}
cw_line_t17 line_t17 vss {0.15f*wire*cscale}
cw_line_c17 line_c17 vss {0.15f*wire*cscale}
cw_cko cko vss {0.15f*wire*cscale}
cw_ckob ckob vss {0.15f*wire*cscale}
.ends delay_line
