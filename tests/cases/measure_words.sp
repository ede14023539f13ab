* three words on rx0 to rx7, launched 150 ps after each rising edge of ck_rd2
* ngspice -b measure_words.sp writes measure_words.txt
vck ck_rd2 0 pulse(0 0.7 50p 20p 20p 292.5p 625p)
rck ck_rd2 0 10k
vrx0 rx0 0 pwl(0 0 200p 0 220p 0.7 825p 0.7 845p 0.0 1450p 0.0 1470p 0.7)
rrx0 rx0 0 10k
vrx1 rx1 0 pwl(0 0 200p 0 220p 0.0 825p 0.0 845p 0.7 1450p 0.7 1470p 0.7)
rrx1 rx1 0 10k
vrx2 rx2 0 pwl(0 0 200p 0 220p 0.0 825p 0.0 845p 0.7 1450p 0.7 1470p 0.0)
rrx2 rx2 0 10k
vrx3 rx3 0 pwl(0 0 200p 0 220p 0.7 825p 0.7 845p 0.0 1450p 0.0 1470p 0.7)
rrx3 rx3 0 10k
vrx4 rx4 0 pwl(0 0 200p 0 220p 0.7 825p 0.7 845p 0.0 1450p 0.0 1470p 0.0)
rrx4 rx4 0 10k
vrx5 rx5 0 pwl(0 0 200p 0 220p 0.7 825p 0.7 845p 0.7 1450p 0.7 1470p 0.0)
rrx5 rx5 0 10k
vrx6 rx6 0 pwl(0 0 200p 0 220p 0.0 825p 0.0 845p 0.0 1450p 0.0 1470p 0.0)
rrx6 rx6 0 10k
vrx7 rx7 0 pwl(0 0 200p 0 220p 0.7 825p 0.7 845p 0.0 1450p 0.0 1470p 0.7)
rrx7 rx7 0 10k
.control
set wr_singlescale
set wr_vecnames
tran 10p 1.9n
wrdata measure_words.txt v(rx0) v(rx1) v(rx2) v(rx3) v(rx4) v(rx5) v(rx6) v(rx7) v(ck_rd2)
.endc
.end
