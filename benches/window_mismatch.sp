* window mismatch: four paths of window_gen and integrator from one divider
*
* draws.spice holds window_gen_path0 to 3 and integrator_path0 to 3, each with its own
* delvtrand on window_gen and on the integrator's window and hold drivers (none in the
* nominal deck). The steering switches' and input pairs' currents give the integrating
* window. ck and ckb have ideal duty and 20 ps edges behind 500 ohm, as in
* benches/clocking.py. The divider is released at 1.8 ns with ck low, and ck starts at 2 ns.
.include corner.spice
.include circuits.spice
.include draws.spice

vdd vdd 0 pwl(0 0 100p {vdd})
vddq vddq 0 pwl(0 0 100p {vddq})
* vref_gen's decoupling takes 75 ns to charge
.ic v(vref)={vddq/2}

* bias enabled after power-up, half rate off, both through 200 ohm
ven enable_source 0 pwl(0 0 200p 0 220p {vdd})
ren enable_source en 200
rhalf half 0 200

* controller clock of the bias's switched capacitor, 6.4 GHz through two kit inverters
vclock clock_source 0 pulse(0 {vdd} 100p 10p 10p 68.125p 156.25p)
nclock_first_p clock_first clock_source vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nclock_first_n clock_first clock_source 0 0 nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nclock_second_p lck clock_first vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
nclock_second_n lck clock_first 0 0 nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
cw_clock_first clock_first 0 {0.15f*wire*cscale}
cw_lck lck 0 {0.15f*wire*cscale}
xbias vdd 0 en lck pbias nbias bias_gen
xreference vddq 0 vref 0 vref_gen

* ck and ckb at 6.4 GHz with ideal duty, static with ck low until 2 ns
vck ck_source 0 pulse(0 {vdd} 1.99n 20p 20p 58.125p 156.25p)
vckb ckb_source 0 pulse({vdd} 0 1.99n 20p 20p 58.125p 156.25p)
rck ck_source ck {500*rscale}
rckb ckb_source ckb {500*rscale}
cw_ck ck 0 {4f*wire*cscale}
cw_ckb ckb 0 {4f*wire*cscale}
vrst rst_source 0 pwl(0 0 100p {vdd} 1.79n {vdd} 1.81n 0)
rrst rst_source rst {300*rscale}
xdivider vdd 0 ck ckb rst p0 p1 p2 p3 divider

* phases: wire of read_slice.sp and the retimer and demux gates (estimate)
cw_p0 p0 0 {4f*wire*cscale}
cw_p1 p1 0 {4f*wire*cscale}
cw_p2 p2 0 {4f*wire*cscale}
cw_p3 p3 0 {4f*wire*cscale}
cload_p0 p0 0 {2.5f*cscale}
cload_p1 p1 0 {2.5f*cscale}
cload_p2 p2 0 {2.5f*cscale}
cload_p3 p3 0 {2.5f*cscale}

* dq held 100 mV above vref by the 40 ohm bench driver
vdq dq_source 0 {vddq/2+0.1}
rdq dq_source dq 40

* path k: window_gen on p(k-1), pk, p(k+1), p(k+2), integrator and slicer
xwindow0 vdd 0 p3 p0 p1 p2 win_b0 sclk0 dump0 window_gen_path0
xwindow1 vdd 0 p0 p1 p2 p3 win_b1 sclk1 dump1 window_gen_path1
xwindow2 vdd 0 p1 p2 p3 p0 win_b2 sclk2 dump2 window_gen_path2
xwindow3 vdd 0 p2 p3 p0 p1 win_b3 sclk3 dump3 window_gen_path3
xi0 vdd 0 dq vref win_b0 dump0 half pbias outp0 outn0 integrator_path0
xi1 vdd 0 dq vref win_b1 dump1 half pbias outp1 outn1 integrator_path1
xi2 vdd 0 dq vref win_b2 dump2 half pbias outp2 outn2 integrator_path2
xi3 vdd 0 dq vref win_b3 dump3 half pbias outp3 outn3 integrator_path3
xs0 vdd 0 outp0 outn0 sclk0 q0 qb0 slicer
xs1 vdd 0 outp1 outn1 sclk1 q1 qb1 slicer
xs2 vdd 0 outp2 outn2 sclk2 q2 qb2 slicer
xs3 vdd 0 outp3 outn3 sclk3 q3 qb3 slicer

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
cqb0 qb0 0 {0.15f*wire*cscale}
cqb1 qb1 0 {0.15f*wire*cscale}
cqb2 qb2 0 {0.15f*wire*cscale}
cqb3 qb3 0 {0.15f*wire*cscale}

.control
set wr_singlescale
set wr_vecnames
save v(rst) v(p0) v(p1) v(p2) v(p3) v(win_b0) v(win_b1) v(win_b2) v(win_b3) v(xi0.win) v(xi1.win) v(xi2.win) v(xi3.win) v(xi0.hold) v(xi1.hold) v(xi2.hold) v(xi3.hold) v(sclk0) v(sclk1) v(sclk2) v(sclk3) v(dump0) v(dump1) v(dump2) v(dump3) v(pbias) @n.xi0.nsteerdq[ids] @n.xi0.nsteerref[ids] @n.xi0.ninputdq[ids] @n.xi0.ninputref[ids] @n.xi1.nsteerdq[ids] @n.xi1.nsteerref[ids] @n.xi1.ninputdq[ids] @n.xi1.ninputref[ids] @n.xi2.nsteerdq[ids] @n.xi2.nsteerref[ids] @n.xi2.ninputdq[ids] @n.xi2.ninputref[ids] @n.xi3.nsteerdq[ids] @n.xi3.nsteerref[ids] @n.xi3.ninputdq[ids] @n.xi3.ninputref[ids]
tran 1p 4n 0 1p uic
wrdata window_mismatch.txt v(rst) v(p0) v(p1) v(p2) v(p3) v(win_b0) v(win_b1) v(win_b2) v(win_b3) v(xi0.win) v(xi1.win) v(xi2.win) v(xi3.win) v(xi0.hold) v(xi1.hold) v(xi2.hold) v(xi3.hold) v(sclk0) v(sclk1) v(sclk2) v(sclk3) v(dump0) v(dump1) v(dump2) v(dump3) v(pbias) @n.xi0.nsteerdq[ids] @n.xi0.nsteerref[ids] @n.xi0.ninputdq[ids] @n.xi0.ninputref[ids] @n.xi1.nsteerdq[ids] @n.xi1.nsteerref[ids] @n.xi1.ninputdq[ids] @n.xi1.ninputref[ids] @n.xi2.nsteerdq[ids] @n.xi2.nsteerref[ids] @n.xi2.ninputdq[ids] @n.xi2.ninputref[ids] @n.xi3.nsteerdq[ids] @n.xi3.nsteerref[ids] @n.xi3.ninputdq[ids] @n.xi3.ninputref[ids]
.endc
.end
