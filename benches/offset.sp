* offset bench: one seed of bias_gen, cal_switch and four paths of window_gen, integrator, trim_dac and slicer
*
* draws.spice holds this seed's copies of the cells with delvtrand on every device (none in
* the settling run), start.spice the start and stop, and stimulus.spice the quadrature
* phases. offset_control.vvp, compiled from benches/offset_control.v, runs each path's trim
* search and then a successive approximation of its own dq source (benches/offset.py).
.include corner.spice
.include circuits.spice
.include draws.spice
.include start.spice
.include stimulus.spice

* staircase unit of each path's dq source
.param stair_lsb=0.5m

* copy of one output buffer of the divider, for the phases and lck
.subckt phase_driver a y supply vss
npa y1 a supply supply pmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07
nna y1 a vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
npb y y1 supply supply pmos_lvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06
nnb y y1 vss vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.364e-06 pdej=1.364e-06
cw_y1 y1 vss {0.15f*wire*cscale}
.ends phase_driver

* kit inverter from the controller's bridge to a static trim pin
.subckt pin_driver a y supply vss
np y a supply supply pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nn y a vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
cw_y y vss {0.15f*wire*cscale}
.ends pin_driver

* supplies and enable: from 0 V in the settling run, steady from the start in a seed's run
vdd vdd 0 pwl(0 {ramp_from*vdd} 100p {vdd})
vdrive supply 0 pwl(0 {ramp_from*vdd} 100p {vdd})
ven enable_source 0 pwl(0 {ramp_from*vdd} 200p {ramp_from*vdd} 220p {vdd})
ren enable_source en 200
rhalf half 0 200

* vref ideal at vddq/2: the offset is measured against it
vref vref 0 {vddq/2}

* controller clock of bias_gen, 6.4 GHz through the divider's buffer onto the slice's wire
vlck lck_source 0 pulse(0 {vdd} 0 10p 10p 68.125p 156.25p)
xlck lck_source lck supply 0 phase_driver
cw_lck lck 0 {4f*wire*cscale}
xbias vdd 0 en lck pbias nbias bias_gen_seed
cw_pbias pbias 0 {6f*wire*cscale}
cw_nbias nbias 0 {0.15f*wire*cscale}

* quadrature phases (stimulus.spice) through the divider's buffer, with the lane's wire and
* retimer and demux gates

xphase0 phase_source0 p0 supply 0 phase_driver
xphase1 phase_source1 p1 supply 0 phase_driver
xphase2 phase_source2 p2 supply 0 phase_driver
xphase3 phase_source3 p3 supply 0 phase_driver
cw_p0 p0 0 {4f*wire*cscale}
cw_p1 p1 0 {4f*wire*cscale}
cw_p2 p2 0 {4f*wire*cscale}
cw_p3 p3 0 {4f*wire*cscale}
cload_p0 p0 0 {2.5f*cscale}
cload_p1 p1 0 {2.5f*cscale}
cload_p2 p2 0 {2.5f*cscale}
cload_p3 p3 0 {2.5f*cscale}

* calibration: cal high ties the pad to vref, the bus idle
vcal cal 0 {vdd}
xcal vdd 0 cal dq vref cal_switch_seed
cw_dq dq 0 {10f*wire*cscale}

* path k: window_gen on p(k-1), pk, p(k+1), p(k+2), dq through its own bench source,
* integrator, trim_dac and slicer
xwindow0 vdd 0 p3 p0 p1 p2 win_b0 sclk0 dump0 window_gen_path0
bdq0 dq0 dq v={stair_lsb}*(v(level0_0)+2*v(level0_1)+4*v(level0_2)+8*v(level0_3)+16*v(level0_4)+32*v(level0_5)-32)
xi0 vdd 0 dq0 vref win_b0 dump0 half pbias outp0 outn0 integrator_path0
xt0 vdd 0 pbias win_b0 sign0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 outp0 outn0 trim_dac_path0
xs0 vdd 0 outp0 outn0 sclk0 q0 qb0 slicer_path0
xwindow1 vdd 0 p0 p1 p2 p3 win_b1 sclk1 dump1 window_gen_path1
bdq1 dq1 dq v={stair_lsb}*(v(level1_0)+2*v(level1_1)+4*v(level1_2)+8*v(level1_3)+16*v(level1_4)+32*v(level1_5)-32)
xi1 vdd 0 dq1 vref win_b1 dump1 half pbias outp1 outn1 integrator_path1
xt1 vdd 0 pbias win_b1 sign1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 outp1 outn1 trim_dac_path1
xs1 vdd 0 outp1 outn1 sclk1 q1 qb1 slicer_path1
xwindow2 vdd 0 p1 p2 p3 p0 win_b2 sclk2 dump2 window_gen_path2
bdq2 dq2 dq v={stair_lsb}*(v(level2_0)+2*v(level2_1)+4*v(level2_2)+8*v(level2_3)+16*v(level2_4)+32*v(level2_5)-32)
xi2 vdd 0 dq2 vref win_b2 dump2 half pbias outp2 outn2 integrator_path2
xt2 vdd 0 pbias win_b2 sign2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 outp2 outn2 trim_dac_path2
xs2 vdd 0 outp2 outn2 sclk2 q2 qb2 slicer_path2
xwindow3 vdd 0 p2 p3 p0 p1 win_b3 sclk3 dump3 window_gen_path3
bdq3 dq3 dq v={stair_lsb}*(v(level3_0)+2*v(level3_1)+4*v(level3_2)+8*v(level3_3)+16*v(level3_4)+32*v(level3_5)-32)
xi3 vdd 0 dq3 vref win_b3 dump3 half pbias outp3 outn3 integrator_path3
xt3 vdd 0 pbias win_b3 sign3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 outp3 outn3 trim_dac_path3
xs3 vdd 0 outp3 outn3 sclk3 q3 qb3 slicer_path3

* wires of read_slice.sp, retimer input on q
cw_win_b0 win_b0 0 {1f*wire*cscale}
cw_win_b1 win_b1 0 {1f*wire*cscale}
cw_win_b2 win_b2 0 {1f*wire*cscale}
cw_win_b3 win_b3 0 {1f*wire*cscale}
cw_sclk0 sclk0 0 {1f*wire*cscale}
cw_sclk1 sclk1 0 {1f*wire*cscale}
cw_sclk2 sclk2 0 {1f*wire*cscale}
cw_sclk3 sclk3 0 {1f*wire*cscale}
cw_dump0 dump0 0 {1f*wire*cscale}
cw_dump1 dump1 0 {1f*wire*cscale}
cw_dump2 dump2 0 {1f*wire*cscale}
cw_dump3 dump3 0 {1f*wire*cscale}
cw_outp0 outp0 0 {0.5f*wire*cscale}
cw_outp1 outp1 0 {0.5f*wire*cscale}
cw_outp2 outp2 0 {0.5f*wire*cscale}
cw_outp3 outp3 0 {0.5f*wire*cscale}
cw_outn0 outn0 0 {0.5f*wire*cscale}
cw_outn1 outn1 0 {0.5f*wire*cscale}
cw_outn2 outn2 0 {0.5f*wire*cscale}
cw_outn3 outn3 0 {0.5f*wire*cscale}
cq0 q0 0 {(2f*wire+0.2f)*cscale}
cq1 q1 0 {(2f*wire+0.2f)*cscale}
cq2 q2 0 {(2f*wire+0.2f)*cscale}
cq3 q3 0 {(2f*wire+0.2f)*cscale}
cw_qb0 qb0 0 {0.15f*wire*cscale}
cw_qb1 qb1 0 {0.15f*wire*cscale}
cw_qb2 qb2 0 {0.15f*wire*cscale}
cw_qb3 qb3 0 {0.15f*wire*cscale}

* controller: q and sclk of each path in, trim pins and dq levels out
aread [sclk3 sclk2 sclk1 sclk0 q3 q2 q1 q0] [sclk3_d sclk2_d sclk1_d sclk0_d q3_d q2_d q1_d q0_d] read_bridge
.model read_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
acontrol [sclk3_d sclk2_d sclk1_d sclk0_d q3_d q2_d q1_d q0_d] [level3_5_d level3_4_d level3_3_d level3_2_d level3_1_d level3_0_d trim3_4_bd trim3_3_bd trim3_2_bd trim3_1_bd trim3_0_bd sign3_bd level2_5_d level2_4_d level2_3_d level2_2_d level2_1_d level2_0_d trim2_4_bd trim2_3_bd trim2_2_bd trim2_1_bd trim2_0_bd sign2_bd level1_5_d level1_4_d level1_3_d level1_2_d level1_1_d level1_0_d trim1_4_bd trim1_3_bd trim1_2_bd trim1_1_bd trim1_0_bd sign1_bd level0_5_d level0_4_d level0_3_d level0_2_d level0_1_d level0_0_d trim0_4_bd trim0_3_bd trim0_2_bd trim0_1_bd trim0_0_bd sign0_bd] controller
.model controller d_cosim simulation="ivlng" sim_args=["offset_control.vvp"] delay=1e-12
alevel [level3_5_d level3_4_d level3_3_d level3_2_d level3_1_d level3_0_d level2_5_d level2_4_d level2_3_d level2_2_d level2_1_d level2_0_d level1_5_d level1_4_d level1_3_d level1_2_d level1_1_d level1_0_d level0_5_d level0_4_d level0_3_d level0_2_d level0_1_d level0_0_d] [level3_5 level3_4 level3_3 level3_2 level3_1 level3_0 level2_5 level2_4 level2_3 level2_2 level2_1 level2_0 level1_5 level1_4 level1_3 level1_2 level1_1 level1_0 level0_5 level0_4 level0_3 level0_2 level0_1 level0_0] level_bridge
.model level_bridge dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p
apin [trim3_4_bd trim3_3_bd trim3_2_bd trim3_1_bd trim3_0_bd sign3_bd trim2_4_bd trim2_3_bd trim2_2_bd trim2_1_bd trim2_0_bd sign2_bd trim1_4_bd trim1_3_bd trim1_2_bd trim1_1_bd trim1_0_bd sign1_bd trim0_4_bd trim0_3_bd trim0_2_bd trim0_1_bd trim0_0_bd sign0_bd] [trim3_4_b trim3_3_b trim3_2_b trim3_1_b trim3_0_b sign3_b trim2_4_b trim2_3_b trim2_2_b trim2_1_b trim2_0_b sign2_b trim1_4_b trim1_3_b trim1_2_b trim1_1_b trim1_0_b sign1_b trim0_4_b trim0_3_b trim0_2_b trim0_1_b trim0_0_b sign0_b] pin_bridge
.model pin_bridge dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
xtrim0_0 trim0_0_b trim0_0 supply 0 pin_driver
xtrim0_1 trim0_1_b trim0_1 supply 0 pin_driver
xtrim0_2 trim0_2_b trim0_2 supply 0 pin_driver
xtrim0_3 trim0_3_b trim0_3 supply 0 pin_driver
xtrim0_4 trim0_4_b trim0_4 supply 0 pin_driver
xsign0 sign0_b sign0 supply 0 pin_driver
xtrim1_0 trim1_0_b trim1_0 supply 0 pin_driver
xtrim1_1 trim1_1_b trim1_1 supply 0 pin_driver
xtrim1_2 trim1_2_b trim1_2 supply 0 pin_driver
xtrim1_3 trim1_3_b trim1_3 supply 0 pin_driver
xtrim1_4 trim1_4_b trim1_4 supply 0 pin_driver
xsign1 sign1_b sign1 supply 0 pin_driver
xtrim2_0 trim2_0_b trim2_0 supply 0 pin_driver
xtrim2_1 trim2_1_b trim2_1 supply 0 pin_driver
xtrim2_2 trim2_2_b trim2_2 supply 0 pin_driver
xtrim2_3 trim2_3_b trim2_3 supply 0 pin_driver
xtrim2_4 trim2_4_b trim2_4 supply 0 pin_driver
xsign2 sign2_b sign2 supply 0 pin_driver
xtrim3_0 trim3_0_b trim3_0 supply 0 pin_driver
xtrim3_1 trim3_1_b trim3_1 supply 0 pin_driver
xtrim3_2 trim3_2_b trim3_2 supply 0 pin_driver
xtrim3_3 trim3_3_b trim3_3 supply 0 pin_driver
xtrim3_4 trim3_4_b trim3_4 supply 0 pin_driver
xsign3 sign3_b sign3 supply 0 pin_driver

* With bias_gen's levels held and the supplies steady, the operating point failed at ff
* (0 C) for seed 11008 with noopiter and for seed 11010 without it. 1 Tohm from every node
* to ground, under 1 pA, lets it start from a plain Newton step at every corner.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(dq) v(vref) v(dq0) v(outp0) v(outn0) v(win_b0) v(sclk0) v(q0) v(sign0) v(trim0_0) v(trim0_1) v(trim0_2) v(trim0_3) v(trim0_4) v(dq1) v(outp1) v(outn1) v(win_b1) v(sclk1) v(q1) v(sign1) v(trim1_0) v(trim1_1) v(trim1_2) v(trim1_3) v(trim1_4) v(dq2) v(outp2) v(outn2) v(win_b2) v(sclk2) v(q2) v(sign2) v(trim2_0) v(trim2_1) v(trim2_2) v(trim2_3) v(trim2_4) v(dq3) v(outp3) v(outn3) v(win_b3) v(sclk3) v(q3) v(sign3) v(trim3_0) v(trim3_1) v(trim3_2) v(trim3_3) v(trim3_4) v(pbias) v(nbias) v(xbias.pcore) v(xbias.degen)
tran $&tmax $&tstop 0 $&tmax
wrdata offset.txt v(dq) v(vref) v(dq0) v(outp0) v(outn0) v(win_b0) v(sclk0) v(q0) v(sign0) v(trim0_0) v(trim0_1) v(trim0_2) v(trim0_3) v(trim0_4) v(dq1) v(outp1) v(outn1) v(win_b1) v(sclk1) v(q1) v(sign1) v(trim1_0) v(trim1_1) v(trim1_2) v(trim1_3) v(trim1_4) v(dq2) v(outp2) v(outn2) v(win_b2) v(sclk2) v(q2) v(sign2) v(trim2_0) v(trim2_1) v(trim2_2) v(trim2_3) v(trim2_4) v(dq3) v(outp3) v(outn3) v(win_b3) v(sclk3) v(q3) v(sign3) v(trim3_0) v(trim3_1) v(trim3_2) v(trim3_3) v(trim3_4)
wrdata bias.txt v(pbias) v(nbias) v(xbias.pcore) v(xbias.degen)
.endc
.end
