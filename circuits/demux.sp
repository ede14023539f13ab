* demux: 1:2 to 1.6 GHz with the read clocks ck_rd2 and ck_rd4
.subckt demux vdd vss r0 r1 r2 r3 p0 p1 p2 p3 rst rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7
+ ck_rd2 ck_rd4
* p0 and p2 are unused ports kept for the binding port order.
* Times are in UI after the first rising edge of p0. Group g (bits 4g to 4g+3)
* sits on r0 to r3 from 6+4g to 10+4g. The hold register takes it on p1 rising
* at 9+4g and keeps it to 13+4g. The output register takes the hold register and
* r on ck_rd2 rising, which follows p3 rising at 11+4g for even g, so rx0 to rx3
* carry group g and rx4 to rx7 group g+1.
* ck_rd2 toggles on p3 rising and ck_rd4 on ck_rd2 rising. While rst is high
* ck_rd2 is low and ck_rd4 is high, so ck_rd2 first rises on the first p3 rising
* edge (3 UI) and launches the first complete word (bits 0 to 7) on its second
* rising edge, 11 UI after the first p0 rising edge. With the clock path the
* launch measures 11.7 UI at tt, 12.1 UI at ss and 11.5 UI at ff
* (benches/demux.py with the divider). ck_rd4 rises with every even word.

* Data latches are a transmission gate into an inverter, with no keeper. While the
* phases run no data node floats longer than 4 UI at 12.8 Gb/s (8 UI at 6.4 Gb/s),
* and the lane simulates every device, so the keepers' four devices a latch were
* left out. In idle these latches lose their state, which carries no word.
* Transmission gates have 1 fin, the smallest device, because a latch node carries
* only about 0.3 fF and every capture has about 1 UI of margin by design. ck_rd2 to
* rx measures 17 to 24 ps at tt and 24 to 36 ps at ss. Forward inverters have 1 fin
* inside a flip-flop and 2 fins where they leave the cell, for about 3 fF.

* hold register, flip-flops on p1 rising
nhold0_master_pass_n r0 p3 hold0_master_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold0_master_pass_p r0 p1 hold0_master_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold0_master_drive_p hold0_master_out hold0_master_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold0_master_drive_n hold0_master_out hold0_master_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold0_slave_pass_n hold0_master_out p1 hold0_slave_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold0_slave_pass_p hold0_master_out p3 hold0_slave_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold0_slave_drive_p hold0 hold0_slave_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold0_slave_drive_n hold0 hold0_slave_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold1_master_pass_n r1 p3 hold1_master_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold1_master_pass_p r1 p1 hold1_master_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold1_master_drive_p hold1_master_out hold1_master_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold1_master_drive_n hold1_master_out hold1_master_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold1_slave_pass_n hold1_master_out p1 hold1_slave_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold1_slave_pass_p hold1_master_out p3 hold1_slave_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold1_slave_drive_p hold1 hold1_slave_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold1_slave_drive_n hold1 hold1_slave_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold2_master_pass_n r2 p3 hold2_master_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold2_master_pass_p r2 p1 hold2_master_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold2_master_drive_p hold2_master_out hold2_master_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold2_master_drive_n hold2_master_out hold2_master_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold2_slave_pass_n hold2_master_out p1 hold2_slave_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold2_slave_pass_p hold2_master_out p3 hold2_slave_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold2_slave_drive_p hold2 hold2_slave_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold2_slave_drive_n hold2 hold2_slave_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold3_master_pass_n r3 p3 hold3_master_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold3_master_pass_p r3 p1 hold3_master_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold3_master_drive_p hold3_master_out hold3_master_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold3_master_drive_n hold3_master_out hold3_master_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold3_slave_pass_n hold3_master_out p1 hold3_slave_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold3_slave_pass_p hold3_master_out p3 hold3_slave_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold3_slave_drive_p hold3 hold3_slave_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhold3_slave_drive_n hold3 hold3_slave_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* divide by 2 on p3 rising, master forced by rst (open slave while p3 is high)
* Divider latches keep their state through idle, so they have 1-fin keepers.
* reset NOR: 2-fin series pmos, 1-fin nmos, as strong as a 1-fin inverter
nhalf_master_pass_n clock_toggle p1 half_master_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhalf_master_pass_p clock_toggle p3 half_master_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhalf_master_reset_p half_master_reset_stack rst vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.76e-07 pdej=8.8e-08
nhalf_master_drive_p half_master_out half_master_store half_master_reset_stack vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.76e-07
nhalf_master_drive_n half_master_out half_master_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhalf_master_reset_n half_master_out rst vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhalf_master_keep_up_data half_master_keep_up half_master_out vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=1.22e-07 pdej=6.1e-08
nhalf_master_keep_up_clock half_master_store p1 half_master_keep_up vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=6.1e-08 pdej=1.22e-07
nhalf_master_keep_down_clock half_master_store p3 half_master_keep_down vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=6.1e-08 pdej=1.22e-07
nhalf_master_keep_down_data half_master_keep_down half_master_out vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=1.22e-07 pdej=6.1e-08
nhalf_slave_pass_n half_master_out p3 half_slave_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhalf_slave_pass_p half_master_out p1 half_slave_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhalf_slave_drive_p half_slave_out half_slave_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhalf_slave_drive_n half_slave_out half_slave_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nhalf_slave_keep_up_data half_slave_keep_up half_slave_out vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=1.22e-07 pdej=6.1e-08
nhalf_slave_keep_up_clock half_slave_store p3 half_slave_keep_up vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=6.1e-08 pdej=1.22e-07
nhalf_slave_keep_down_clock half_slave_store p1 half_slave_keep_down vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=6.1e-08 pdej=1.22e-07
nhalf_slave_keep_down_data half_slave_keep_down half_slave_out vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=1.22e-07 pdej=6.1e-08
* clock buffers, clock_toggle also the toggle input: 2 fins into 4 fins,
* then 4 fins for 36 gate fins (2.2 fF) and 2 fF of wire on clock_bar and clock_true
* pin driver, 6 fins for the clock tree root, the same stage count as clock_true
nclock_first_p clock_toggle half_slave_out vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nclock_first_n clock_toggle half_slave_out vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nclock_invert_p clock_bar clock_toggle vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nclock_invert_n clock_bar clock_toggle vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nclock_restore_p clock_true clock_bar vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nclock_restore_n clock_true clock_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
nclock_pin_p ck_rd2 clock_bar vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nclock_pin_n ck_rd2 clock_bar vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07

* divide by 4 on ck_rd2 rising, slave forced by rst (open master while ck_rd2 is low)
nquarter_master_pass_n quarter_toggle clock_bar quarter_master_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nquarter_master_pass_p quarter_toggle clock_true quarter_master_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nquarter_master_drive_p quarter_master_out quarter_master_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nquarter_master_drive_n quarter_master_out quarter_master_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nquarter_master_keep_up_data quarter_master_keep_up quarter_master_out vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=1.22e-07 pdej=6.1e-08
nquarter_master_keep_up_clock quarter_master_store clock_bar quarter_master_keep_up vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=6.1e-08 pdej=1.22e-07
nquarter_master_keep_down_clock quarter_master_store clock_true quarter_master_keep_down vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=6.1e-08 pdej=1.22e-07
nquarter_master_keep_down_data quarter_master_keep_down quarter_master_out vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=1.22e-07 pdej=6.1e-08
nquarter_slave_pass_n quarter_master_out clock_true quarter_slave_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nquarter_slave_pass_p quarter_master_out clock_bar quarter_slave_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nquarter_slave_reset_p quarter_slave_reset_stack rst vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.76e-07 pdej=8.8e-08
nquarter_slave_drive_p quarter_slave_out quarter_slave_store quarter_slave_reset_stack vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.76e-07
nquarter_slave_drive_n quarter_slave_out quarter_slave_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nquarter_slave_reset_n quarter_slave_out rst vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nquarter_slave_keep_up_data quarter_slave_keep_up quarter_slave_out vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=1.22e-07 pdej=6.1e-08
nquarter_slave_keep_up_clock quarter_slave_store clock_true quarter_slave_keep_up vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=6.1e-08 pdej=1.22e-07
nquarter_slave_keep_down_clock quarter_slave_store clock_bar quarter_slave_keep_down vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=6.1e-08 pdej=1.22e-07
nquarter_slave_keep_down_data quarter_slave_keep_down quarter_slave_out vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=1.22e-07 pdej=6.1e-08
* toggle input, 1 fin
* pin driver, 6 fins for the clock tree root
nquarter_invert_p quarter_toggle quarter_slave_out vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nquarter_invert_n quarter_toggle quarter_slave_out vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nquarter_pin_p ck_rd4 quarter_slave_out vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nquarter_pin_n ck_rd4 quarter_slave_out vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07

* output register, flip-flops on ck_rd2 rising
nword0_master_pass_n hold0 clock_bar word0_master_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword0_master_pass_p hold0 clock_true word0_master_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword0_master_drive_p word0_master_out word0_master_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword0_master_drive_n word0_master_out word0_master_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword0_slave_pass_n word0_master_out clock_true word0_slave_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword0_slave_pass_p word0_master_out clock_bar word0_slave_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword0_slave_drive_p rx0 word0_slave_store vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nword0_slave_drive_n rx0 word0_slave_store vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nword1_master_pass_n hold1 clock_bar word1_master_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword1_master_pass_p hold1 clock_true word1_master_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword1_master_drive_p word1_master_out word1_master_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword1_master_drive_n word1_master_out word1_master_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword1_slave_pass_n word1_master_out clock_true word1_slave_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword1_slave_pass_p word1_master_out clock_bar word1_slave_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword1_slave_drive_p rx1 word1_slave_store vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nword1_slave_drive_n rx1 word1_slave_store vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nword2_master_pass_n hold2 clock_bar word2_master_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword2_master_pass_p hold2 clock_true word2_master_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword2_master_drive_p word2_master_out word2_master_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword2_master_drive_n word2_master_out word2_master_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword2_slave_pass_n word2_master_out clock_true word2_slave_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword2_slave_pass_p word2_master_out clock_bar word2_slave_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword2_slave_drive_p rx2 word2_slave_store vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nword2_slave_drive_n rx2 word2_slave_store vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nword3_master_pass_n hold3 clock_bar word3_master_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword3_master_pass_p hold3 clock_true word3_master_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword3_master_drive_p word3_master_out word3_master_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword3_master_drive_n word3_master_out word3_master_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword3_slave_pass_n word3_master_out clock_true word3_slave_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword3_slave_pass_p word3_master_out clock_bar word3_slave_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword3_slave_drive_p rx3 word3_slave_store vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nword3_slave_drive_n rx3 word3_slave_store vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nword4_master_pass_n r0 clock_bar word4_master_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword4_master_pass_p r0 clock_true word4_master_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword4_master_drive_p word4_master_out word4_master_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword4_master_drive_n word4_master_out word4_master_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword4_slave_pass_n word4_master_out clock_true word4_slave_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword4_slave_pass_p word4_master_out clock_bar word4_slave_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword4_slave_drive_p rx4 word4_slave_store vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nword4_slave_drive_n rx4 word4_slave_store vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nword5_master_pass_n r1 clock_bar word5_master_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword5_master_pass_p r1 clock_true word5_master_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword5_master_drive_p word5_master_out word5_master_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword5_master_drive_n word5_master_out word5_master_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword5_slave_pass_n word5_master_out clock_true word5_slave_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword5_slave_pass_p word5_master_out clock_bar word5_slave_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword5_slave_drive_p rx5 word5_slave_store vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nword5_slave_drive_n rx5 word5_slave_store vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nword6_master_pass_n r2 clock_bar word6_master_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword6_master_pass_p r2 clock_true word6_master_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword6_master_drive_p word6_master_out word6_master_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword6_master_drive_n word6_master_out word6_master_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword6_slave_pass_n word6_master_out clock_true word6_slave_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword6_slave_pass_p word6_master_out clock_bar word6_slave_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword6_slave_drive_p rx6 word6_slave_store vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nword6_slave_drive_n rx6 word6_slave_store vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nword7_master_pass_n r3 clock_bar word7_master_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword7_master_pass_p r3 clock_true word7_master_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword7_master_drive_p word7_master_out word7_master_store vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword7_master_drive_n word7_master_out word7_master_store vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword7_slave_pass_n word7_master_out clock_true word7_slave_store vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword7_slave_pass_p word7_master_out clock_bar word7_slave_store vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
nword7_slave_drive_p rx7 word7_slave_store vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nword7_slave_drive_n rx7 word7_slave_store vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* wire loads
cw_hold0_master_store hold0_master_store vss {0.15f*wire*cscale}
cw_hold0_master_out hold0_master_out vss {0.15f*wire*cscale}
cw_hold0_slave_store hold0_slave_store vss {0.15f*wire*cscale}
cw_hold0 hold0 vss {0.15f*wire*cscale}
cw_hold1_master_store hold1_master_store vss {0.15f*wire*cscale}
cw_hold1_master_out hold1_master_out vss {0.15f*wire*cscale}
cw_hold1_slave_store hold1_slave_store vss {0.15f*wire*cscale}
cw_hold1 hold1 vss {0.15f*wire*cscale}
cw_hold2_master_store hold2_master_store vss {0.15f*wire*cscale}
cw_hold2_master_out hold2_master_out vss {0.15f*wire*cscale}
cw_hold2_slave_store hold2_slave_store vss {0.15f*wire*cscale}
cw_hold2 hold2 vss {0.15f*wire*cscale}
cw_hold3_master_store hold3_master_store vss {0.15f*wire*cscale}
cw_hold3_master_out hold3_master_out vss {0.15f*wire*cscale}
cw_hold3_slave_store hold3_slave_store vss {0.15f*wire*cscale}
cw_hold3 hold3 vss {0.15f*wire*cscale}
cw_half_master_store half_master_store vss {0.15f*wire*cscale}
cw_half_master_out half_master_out vss {0.15f*wire*cscale}
cw_half_master_reset_stack half_master_reset_stack vss {0.15f*wire*cscale}
cw_half_master_keep_up half_master_keep_up vss {0.15f*wire*cscale}
cw_half_master_keep_down half_master_keep_down vss {0.15f*wire*cscale}
cw_half_slave_store half_slave_store vss {0.15f*wire*cscale}
cw_half_slave_out half_slave_out vss {0.15f*wire*cscale}
cw_half_slave_keep_up half_slave_keep_up vss {0.15f*wire*cscale}
cw_half_slave_keep_down half_slave_keep_down vss {0.15f*wire*cscale}
cw_clock_toggle clock_toggle vss {0.15f*wire*cscale}
* clock nets run 10 um past 9 flip-flops
cw_clock_bar clock_bar vss {2f*wire*cscale}
* clock nets run 10 um past 9 flip-flops
cw_clock_true clock_true vss {2f*wire*cscale}
cw_ck_rd2 ck_rd2 vss {0.15f*wire*cscale}
cw_quarter_master_store quarter_master_store vss {0.15f*wire*cscale}
cw_quarter_master_out quarter_master_out vss {0.15f*wire*cscale}
cw_quarter_master_keep_up quarter_master_keep_up vss {0.15f*wire*cscale}
cw_quarter_master_keep_down quarter_master_keep_down vss {0.15f*wire*cscale}
cw_quarter_slave_store quarter_slave_store vss {0.15f*wire*cscale}
cw_quarter_slave_out quarter_slave_out vss {0.15f*wire*cscale}
cw_quarter_slave_reset_stack quarter_slave_reset_stack vss {0.15f*wire*cscale}
cw_quarter_slave_keep_up quarter_slave_keep_up vss {0.15f*wire*cscale}
cw_quarter_slave_keep_down quarter_slave_keep_down vss {0.15f*wire*cscale}
cw_quarter_toggle quarter_toggle vss {0.15f*wire*cscale}
cw_ck_rd4 ck_rd4 vss {0.15f*wire*cscale}
cw_word0_master_store word0_master_store vss {0.15f*wire*cscale}
cw_word0_master_out word0_master_out vss {0.15f*wire*cscale}
cw_word0_slave_store word0_slave_store vss {0.15f*wire*cscale}
cw_rx0 rx0 vss {0.15f*wire*cscale}
cw_word1_master_store word1_master_store vss {0.15f*wire*cscale}
cw_word1_master_out word1_master_out vss {0.15f*wire*cscale}
cw_word1_slave_store word1_slave_store vss {0.15f*wire*cscale}
cw_rx1 rx1 vss {0.15f*wire*cscale}
cw_word2_master_store word2_master_store vss {0.15f*wire*cscale}
cw_word2_master_out word2_master_out vss {0.15f*wire*cscale}
cw_word2_slave_store word2_slave_store vss {0.15f*wire*cscale}
cw_rx2 rx2 vss {0.15f*wire*cscale}
cw_word3_master_store word3_master_store vss {0.15f*wire*cscale}
cw_word3_master_out word3_master_out vss {0.15f*wire*cscale}
cw_word3_slave_store word3_slave_store vss {0.15f*wire*cscale}
cw_rx3 rx3 vss {0.15f*wire*cscale}
cw_word4_master_store word4_master_store vss {0.15f*wire*cscale}
cw_word4_master_out word4_master_out vss {0.15f*wire*cscale}
cw_word4_slave_store word4_slave_store vss {0.15f*wire*cscale}
cw_rx4 rx4 vss {0.15f*wire*cscale}
cw_word5_master_store word5_master_store vss {0.15f*wire*cscale}
cw_word5_master_out word5_master_out vss {0.15f*wire*cscale}
cw_word5_slave_store word5_slave_store vss {0.15f*wire*cscale}
cw_rx5 rx5 vss {0.15f*wire*cscale}
cw_word6_master_store word6_master_store vss {0.15f*wire*cscale}
cw_word6_master_out word6_master_out vss {0.15f*wire*cscale}
cw_word6_slave_store word6_slave_store vss {0.15f*wire*cscale}
cw_rx6 rx6 vss {0.15f*wire*cscale}
cw_word7_master_store word7_master_store vss {0.15f*wire*cscale}
cw_word7_master_out word7_master_out vss {0.15f*wire*cscale}
cw_word7_slave_store word7_slave_store vss {0.15f*wire*cscale}
cw_rx7 rx7 vss {0.15f*wire*cscale}
.ends demux
