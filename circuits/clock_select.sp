* clock_select: strobe or local clock into the delay line
*
* Each output is two tristate inverters on one node: the strobe's, enabled while cal is low,
* and the local clock's, enabled while cal is high. cko inverts ckb or lckb and ckob inverts
* ck or lck, so both outputs keep their inputs' phase. A select device sits between each
* data device and the output, so the idle inverter's data devices only switch their own
* stack nodes behind two off devices and add no drive to the output. The inversion turns
* strobe_rx's long high time into a short one. The divider's windows follow the duty error
* of the delay line's ckob, which moves against cko's, so the p to n ratio keeps ckob's
* error about where strobe_rx alone left it while cko's stays within 1 ps at tt, ss and ff.
* With every wire load doubled cko reaches 1.04 ps at ss, and a lower ratio that fixed it
* left ckob 1.02 ps long at ff.
.subckt clock_select vdd vss ck ckb lck lckb cal cko ckob

* select inverter
* 1 fin: static, drives only select gates
ninvp calb cal vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
ninvn calb cal vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* cko from ckb, enabled by cal low
* n 5, p 7 fins: one gate into the line's 9-fin input, p to n ratio 1.4 for the duty
ncko_strobe_nselect cko calb cko_strobe_down vss nmos_lvt l=20n nfin=5 asej=2.295e-15 adej=4.59e-15 psej=1.69e-07 pdej=3.38e-07
ncko_strobe_down cko_strobe_down ckb vss vss nmos_lvt l=20n nfin=5 asej=4.59e-15 adej=2.295e-15 psej=3.38e-07 pdej=1.69e-07
ncko_strobe_pselect cko cal cko_strobe_up vdd pmos_lvt l=20n nfin=7 asej=3.213e-15 adej=6.426e-15 psej=2.23e-07 pdej=4.46e-07
ncko_strobe_up cko_strobe_up ckb vdd vdd pmos_lvt l=20n nfin=7 asej=6.426e-15 adej=3.213e-15 psej=4.46e-07 pdej=2.23e-07

* cko from lckb, enabled by cal high
* as the strobe's: edges as fast, so the skew moves little over the corners
ncko_local_nselect cko cal cko_local_down vss nmos_lvt l=20n nfin=5 asej=2.295e-15 adej=4.59e-15 psej=1.69e-07 pdej=3.38e-07
ncko_local_down cko_local_down lckb vss vss nmos_lvt l=20n nfin=5 asej=4.59e-15 adej=2.295e-15 psej=3.38e-07 pdej=1.69e-07
ncko_local_pselect cko calb cko_local_up vdd pmos_lvt l=20n nfin=7 asej=3.213e-15 adej=6.426e-15 psej=2.23e-07 pdej=4.46e-07
ncko_local_up cko_local_up lckb vdd vdd pmos_lvt l=20n nfin=7 asej=6.426e-15 adej=3.213e-15 psej=4.46e-07 pdej=2.23e-07

* ckob from ck, enabled by cal low
* as cko's, so ck and ckb carry equal loads
nckob_strobe_nselect ckob calb ckob_strobe_down vss nmos_lvt l=20n nfin=5 asej=2.295e-15 adej=4.59e-15 psej=1.69e-07 pdej=3.38e-07
nckob_strobe_down ckob_strobe_down ck vss vss nmos_lvt l=20n nfin=5 asej=4.59e-15 adej=2.295e-15 psej=3.38e-07 pdej=1.69e-07
nckob_strobe_pselect ckob cal ckob_strobe_up vdd pmos_lvt l=20n nfin=7 asej=3.213e-15 adej=6.426e-15 psej=2.23e-07 pdej=4.46e-07
nckob_strobe_up ckob_strobe_up ck vdd vdd pmos_lvt l=20n nfin=7 asej=6.426e-15 adej=3.213e-15 psej=4.46e-07 pdej=2.23e-07

* ckob from lck, enabled by cal high
* as cko's
nckob_local_nselect ckob cal ckob_local_down vss nmos_lvt l=20n nfin=5 asej=2.295e-15 adej=4.59e-15 psej=1.69e-07 pdej=3.38e-07
nckob_local_down ckob_local_down lck vss vss nmos_lvt l=20n nfin=5 asej=4.59e-15 adej=2.295e-15 psej=3.38e-07 pdej=1.69e-07
nckob_local_pselect ckob calb ckob_local_up vdd pmos_lvt l=20n nfin=7 asej=3.213e-15 adej=6.426e-15 psej=2.23e-07 pdej=4.46e-07
nckob_local_up ckob_local_up lck vdd vdd pmos_lvt l=20n nfin=7 asej=6.426e-15 adej=3.213e-15 psej=4.46e-07 pdej=2.23e-07

* wire loads
cw_calb calb vss {0.15f*wire*cscale}
cw_cko cko vss {0.15f*wire*cscale}
cw_cko_strobe_down cko_strobe_down vss {0.15f*wire*cscale}
cw_cko_strobe_up cko_strobe_up vss {0.15f*wire*cscale}
cw_cko_local_down cko_local_down vss {0.15f*wire*cscale}
cw_cko_local_up cko_local_up vss {0.15f*wire*cscale}
cw_ckob ckob vss {0.15f*wire*cscale}
cw_ckob_strobe_down ckob_strobe_down vss {0.15f*wire*cscale}
cw_ckob_strobe_up ckob_strobe_up vss {0.15f*wire*cscale}
cw_ckob_local_down ckob_local_down vss {0.15f*wire*cscale}
cw_ckob_local_up ckob_local_up vss {0.15f*wire*cscale}
.ends clock_select
