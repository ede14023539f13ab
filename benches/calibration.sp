* calibration: cal ties the idle, floating pad to vref, and vref settles for the first vote
*
* start.spice sets start_level, the level at which the line was left (0 V or vddq). The
* DRAM's driver holds the victim there until 1.5 ns and then turns off, which a bench switch
* at the DRAM end stands for, so the line floats with the DRAM end open. The neighbours are
* parked low through their 40 ohm drivers. cal rises at 2.5 ns through a logic inverter and
* falls at 84 ns, after the first vote.
.include corner.spice
.include circuits.spice
.include start.spice

vdd vdd 0 {vdd}
vddq vddq 0 {vddq}

* DRAM end
vdram dram_source 0 {start_level}
sdram dram_source dram_v driver_on 0 dram_driver
.model dram_driver sw vt=0.5 vh=0.1 ron=40 roff=1e12
vdriver_on driver_on 0 pwl(0 1 1.5n 1 1.52n 0)
rdram_n2 dram_n2 0 40
rdram_n1 dram_n1 0 40
rdram_p1 dram_p1 0 40
rdram_p2 dram_p2 0 40
xinterposer dram_n2 dram_n1 dram_v dram_p1 dram_p2 dq_n2 dq_n1 dq dq_p1 dq_p2 0 interposer

* pad load: write driver off
xdriver vdd 0 vddq txd seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 oe dq tx_driver
voe oe 0 0
vtxd txd 0 0
vseg0 seg0 0 0
vseg1 seg1 0 0
vseg2 seg2 0 0
vseg3 seg3 0 0
vseg4 seg4 0 0
vseg5 seg5 0 0
vseg6 seg6 0 0
vseg7 seg7 0 0

* The four integrators' dq and vref gates as their measured capacitance: the largest of tt,
* ss and ff for one integrator (ss for both) from benches/calibration_gates.sp (python3 benches/calibration.py
* --gates), times four. They are device capacitance, so cscale does not apply.
cgates_dq dq 0 {4*integrator_dq_gate}
cgates_vref vref 0 {4*integrator_vref_gate}
.param integrator_dq_gate=3.83f integrator_vref_gate=1.09f

* long nets of read_slice.sp
cw_dq dq 0 {10f*wire*cscale}
cw_vref vref 0 {10f*wire*cscale}
cw_cal cal 0 {4f*wire*cscale}

* reference and switch, the switch's current through vsense
xvref vddq 0 vref cal vref_gen
vsense dq switch_dq 0
xswitch vdd 0 cal switch_dq vref cal_switch

* cal from a logic inverter
vcal_b cal_b 0 pwl(0 {vdd} 2.5n {vdd} 2.52n 0 84n 0 84.02n {vdd})
ncal_p cal cal_b vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
ncal_n cal cal_b 0 0 nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

.control
set wr_singlescale
set wr_vecnames
tran 5p 125n 0 200p
wrdata calibration.txt v(dq) v(vref) v(vddq) v(cal) i(vsense)
.endc
.end
