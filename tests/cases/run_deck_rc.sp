* RC step from vdd through 1k into 100 fF, tau 100 ps times rscale and cscale
.include corner.spice
.include circuits.spice
vstep in 0 pwl(0 0 10p {vdd})
rload in out {1k*rscale}
cload out 0 {100f*cscale}
.control
set wr_singlescale
set wr_vecnames
tran 1p 600p
wrdata run_deck_rc.txt v(out)
.endc
.end
