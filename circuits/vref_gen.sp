* vref_gen: vddq/2 reference for the read slice, stiffened while cal is high
.subckt vref_gen vddq vss vref cal
* 20 uA from vddq at tt
rtop vddq vref {10k*rscale}
rbottom vref vss {10k*rscale}
* absorbs kick from the vref gates of four integrators and from the calibration
* switches, whose channels leave about 7 fC on vref as cal falls: 2.3 mV at tt with 3 pF
cdecouple vref vss {3p*cscale}

* calibration divider, 100 uA from vddq at tt while cal is high
* cal_switch hands the pad's leakage to vref, about 0.25 uA at ss, which the
* 10 kohm pair alone turned into 2.0 mV at the first vote.
rtop_cal vddq top_cal {2k*rscale}
rbottom_cal bottom_cal vss {2k*rscale}
* Both switches sit at vref, so their gate drives match. 192 rvt fins: about 75 ohm at ss,
* so the two drops differ by under 0.1 mV, and 23 nA off at ss.
ntop_cal top_cal cal vref vss nmos_rvt l=20n nfin=192 asej=1.76256e-13 adej=1.76256e-13 psej=1.0436e-05 pdej=1.0436e-05
nbottom_cal vref cal bottom_cal vss nmos_rvt l=20n nfin=192 asej=1.76256e-13 adej=1.76256e-13 psej=1.0436e-05 pdej=1.0436e-05

cw_vref vref vss {0.15f*wire*cscale}
cw_top_cal top_cal vss {0.15f*wire*cscale}
cw_bottom_cal bottom_cal vss {0.15f*wire*cscale}
.ends vref_gen
