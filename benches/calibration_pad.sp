* calibration pad: cal_switch's capacitance on the pad with cal low, at 1 GHz
*
* Three switches see dq at 0 V, vddq/2 and vddq, each from its own source, with vref from
* vref_gen. The imaginary part of each source's current over 2 pi f is the capacitance.
.include corner.spice
.include circuits.spice

vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
xvref vddq 0 vref 0 vref_gen

vlow dq_low 0 dc 0 ac 1
vmiddle dq_middle 0 dc {vddq/2} ac 1
vhigh dq_high 0 dc {vddq} ac 1
xlow vdd 0 0 dq_low vref cal_switch
xmiddle vdd 0 0 dq_middle vref cal_switch
xhigh vdd 0 0 dq_high vref cal_switch

.control
set wr_singlescale
set wr_vecnames
ac lin 3 0.9e9 1.1e9
let low = -imag(i(vlow))
let middle = -imag(i(vmiddle))
let high = -imag(i(vhigh))
wrdata pad.txt low middle high
.endc
.end
