* cal_switch: ties the pad to vref during offset calibration
.subckt cal_switch vdd vss cal dq vref
* One NMOS: dq and vref sit at 0.19 to 0.21 V once tied, where its gate drive is at least 0.45 V.
* 16 fins: about 0.65 kohm at ss, so the line's charge reaches vref in well under a ns,
* and 35 nA off at ff and 105 C with dq at 0 V
nswitch dq cal vref vss nmos_lvt l=20n nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=9.32e-07 pdej=9.32e-07
.ends cal_switch
