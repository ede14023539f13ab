* read_slice: one DQ bit of the read path, wired from the leaf blocks
* Included by the decks, never listed as a cell. Wire loads of the long nets are
* estimates for a slice about 60 um tall, at 0.2 fF/um of routing.

.subckt read_slice vdd vss vddq dq rdqs_t rdqs_c en rst half
+ code0 code1 code2 code3 code4 code5 code6 code7
+ oe txd seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 ck_rd2 ck_rd4 lck
+ lckb local
+ cal
+ sign0 sign1 sign2 sign3
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4

* references
xvref vddq vss vref cal vref_gen
xbias vdd vss en lck pbias nbias bias_gen

* strobe path
xstrobe vdd vss rdqs_t rdqs_c en ck ckb strobe_rx
xselect vdd vss ck ckb lck lckb local cks cksb clock_select
xdelay vdd vss cks cksb code0 code1 code2 code3 code4 code5 code6 code7 half ckd ckdb delay_line
xdivider vdd vss ckd ckdb rst p0 p1 p2 p3 divider

* path timing
xwindow0 vdd vss p3 p0 p1 p2 win_b0 sclk0 dump0 window_gen
xwindow1 vdd vss p0 p1 p2 p3 win_b1 sclk1 dump1 window_gen
xwindow2 vdd vss p1 p2 p3 p0 win_b2 sclk2 dump2 window_gen
xwindow3 vdd vss p2 p3 p0 p1 win_b3 sclk3 dump3 window_gen

* matched filters
xintegrator0 vdd vss dq vref win_b0 dump0 half pbias outp0 outn0 integrator
xintegrator1 vdd vss dq vref win_b1 dump1 half pbias outp1 outn1 integrator
xintegrator2 vdd vss dq vref win_b2 dump2 half pbias outp2 outn2 integrator
xintegrator3 vdd vss dq vref win_b3 dump3 half pbias outp3 outn3 integrator

* offset trims, one a path on its outputs, window and the tails' bias
xtrim0 vdd vss pbias win_b0 sign0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 outp0 outn0 trim_dac
xtrim1 vdd vss pbias win_b1 sign1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 outp1 outn1 trim_dac
xtrim2 vdd vss pbias win_b2 sign2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 outp2 outn2 trim_dac
xtrim3 vdd vss pbias win_b3 sign3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 outp3 outn3 trim_dac

* slicers
xslicer0 vdd vss outp0 outn0 sclk0 d0 db0 slicer
xslicer1 vdd vss outp1 outn1 sclk1 d1 db1 slicer
xslicer2 vdd vss outp2 outn2 sclk2 d2 db2 slicer
xslicer3 vdd vss outp3 outn3 sclk3 d3 db3 slicer

* retiming and 1:2
xretimer vdd vss d0 d1 d2 d3 p0 p1 p2 p3 r0 r1 r2 r3 retimer
xdemux vdd vss r0 r1 r2 r3 p0 p1 p2 p3 rst rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 ck_rd2 ck_rd4 demux

* write driver, high-Z on read
xdriver vdd vss vddq txd seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 oe dq tx_driver

* offset calibration: the pad tied to vref
xcal_switch vdd vss cal dq vref cal_switch

* long nets
* dq and vref run 50 um to the four integrators
cw_dq dq vss {10f*wire*cscale}
cw_vref vref vss {10f*wire*cscale}
cw_pbias pbias vss {6f*wire*cscale}
* cal reaches the pad's switch and vref_gen over 20 um
cw_cal cal vss {4f*wire*cscale}
* the controller's 6.4 GHz clock runs 20 um to bias_gen and clock_select, its complement to clock_select
cw_lck lck vss {4f*wire*cscale}
cw_lckb lckb vss {4f*wire*cscale}
* strobe and phases cross the slice, 20 um each
cw_ck ck vss {4f*wire*cscale}
cw_ckb ckb vss {4f*wire*cscale}
cw_ckd ckd vss {4f*wire*cscale}
cw_ckdb ckdb vss {4f*wire*cscale}
cw_p0 p0 vss {4f*wire*cscale}
cw_p1 p1 vss {4f*wire*cscale}
cw_p2 p2 vss {4f*wire*cscale}
cw_p3 p3 vss {4f*wire*cscale}
* path nets stay local, 5 um
cw_win_b0 win_b0 vss {1f*wire*cscale}
cw_win_b1 win_b1 vss {1f*wire*cscale}
cw_win_b2 win_b2 vss {1f*wire*cscale}
cw_win_b3 win_b3 vss {1f*wire*cscale}
cw_sclk0 sclk0 vss {1f*wire*cscale}
cw_sclk1 sclk1 vss {1f*wire*cscale}
cw_sclk2 sclk2 vss {1f*wire*cscale}
cw_sclk3 sclk3 vss {1f*wire*cscale}
cw_dump0 dump0 vss {1f*wire*cscale}
cw_dump1 dump1 vss {1f*wire*cscale}
cw_dump2 dump2 vss {1f*wire*cscale}
cw_dump3 dump3 vss {1f*wire*cscale}
cw_outp0 outp0 vss {0.5f*wire*cscale}
cw_outn0 outn0 vss {0.5f*wire*cscale}
cw_outp1 outp1 vss {0.5f*wire*cscale}
cw_outn1 outn1 vss {0.5f*wire*cscale}
cw_outp2 outp2 vss {0.5f*wire*cscale}
cw_outn2 outn2 vss {0.5f*wire*cscale}
cw_outp3 outp3 vss {0.5f*wire*cscale}
cw_outn3 outn3 vss {0.5f*wire*cscale}
* slicer outputs reach the retimer, 10 um
cw_d0 d0 vss {2f*wire*cscale}
cw_d1 d1 vss {2f*wire*cscale}
cw_d2 d2 vss {2f*wire*cscale}
cw_d3 d3 vss {2f*wire*cscale}
cw_db0 db0 vss {0.15f*wire*cscale}
cw_db1 db1 vss {0.15f*wire*cscale}
cw_db2 db2 vss {0.15f*wire*cscale}
cw_db3 db3 vss {0.15f*wire*cscale}
cw_r0 r0 vss {1f*wire*cscale}
cw_r1 r1 vss {1f*wire*cscale}
cw_r2 r2 vss {1f*wire*cscale}
cw_r3 r3 vss {1f*wire*cscale}
cw_nbias nbias vss {0.15f*wire*cscale}
.ends read_slice
