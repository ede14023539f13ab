* calibration gates: charge into one integrator's dq and vref gates for a 20 mV step
*
* Integrator a takes a 20 mV step on dq at 4 ns and on vref at 6 ns, integrator b stays at
* vddq/2 on both, and the difference of their source currents is the charge of the step.
* Both run on bias_gen's pbias with the window closed and the outputs dumped.
.include corner.spice
.include circuits.spice
.include drivers.spice

vdd vdd 0 pwl(0 0 100p {vdd})
vddq vddq 0 pwl(0 0 100p {vddq})

* bias enabled after power-up, its switched capacitors clocked at 6.4 GHz through the divider's buffer
ven enable_source 0 pwl(0 0 200p 0 220p {vdd})
ren enable_source en 200
vlck lck_source 0 pulse(0 {vdd} 0 10p 10p 68.125p 156.25p)
xlck lck_source lck vdd 0 phase_driver
cw_lck lck 0 {4f*wire*cscale}
xbias vdd 0 en lck pbias nbias bias_gen
cw_pbias pbias 0 {6f*wire*cscale}

* window closed, outputs dumped, full rate
rwin_b win_b vdd 200
rdump dump vdd 200
rhalf half 0 200

* stepped integrator
vdq_a dq_a 0 pwl(0 0 100p {vddq/2} 4n {vddq/2} 4.02n {vddq/2+0.02})
vvref_a vref_a 0 pwl(0 0 100p {vddq/2} 6n {vddq/2} 6.02n {vddq/2+0.02})
xa vdd 0 dq_a vref_a win_b dump half pbias outp_a outn_a integrator

* reference integrator
vdq_b dq_b 0 pwl(0 0 100p {vddq/2})
vvref_b vref_b 0 pwl(0 0 100p {vddq/2})
xb vdd 0 dq_b vref_b win_b dump half pbias outp_b outn_b integrator

.control
set wr_singlescale
set wr_vecnames
tran 1p 8n 0 1p uic
wrdata gates.txt i(vdq_a) i(vdq_b) i(vvref_a) i(vvref_b)
.endc
.end
