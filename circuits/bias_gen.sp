* bias_gen: beta-multiplier bias for the integrator tails, with start-up
.subckt bias_gen vdd vss en pbias nbias

* enable inverter
nenbp en_b en vdd vdd pmos_lvt l=20n nfin=1
nenbn en_b en vss vss nmos_lvt l=20n nfin=1

* core, 7 uA a branch at tt
npmirror nbias pbias vdd vdd pmos_lvt l=40n nfin=2
npdiode pbias pbias vdd vdd pmos_lvt l=40n nfin=2
nndiode nbias nbias vss vss nmos_lvt l=40n nfin=2
nnratio pbias nbias degen vss nmos_lvt l=40n nfin=16  $ ratio 8, moderate inversion
rbias degen vss {10k*rscale}  $ sets 7 uA at tt
cw_degen degen vss {0.15f*wire*cscale}

* disabled state
npoff pbias en vdd vdd pmos_lvt l=20n nfin=1
nnoff nbias en_b vss vss nmos_lvt l=20n nfin=1

* start-up, on only while nbias is low
nsupen supmid en_b vdd vdd pmos_lvt l=20n nfin=1
nsupp sup nbias supmid vdd pmos_rvt l=40n nfin=1  $ weak, so sup falls once nbias passes about 0.2 V
nsupn sup nbias vss vss nmos_lvt l=20n nfin=2
nsupoff sup en_b vss vss nmos_lvt l=20n nfin=1
nkick pbias sup vss vss nmos_lvt l=20n nfin=1

* pbias filter
cfilter vdd pbias {20f*cscale}

cw_en_b en_b vss {0.15f*wire*cscale}
cw_supmid supmid vss {0.15f*wire*cscale}
cw_sup sup vss {0.15f*wire*cscale}
cw_pbias pbias vss {0.15f*wire*cscale}
cw_nbias nbias vss {0.15f*wire*cscale}
.ends bias_gen
