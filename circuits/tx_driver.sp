* tx_driver: segmented NMOS-over-NMOS output stage from vddq, high-Z when oe is low
.subckt tx_driver vdd vss vddq d seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 oe dq

* Pull-up is an NMOS whose gate goes to vdd: 0.5 V gate drive at vddq/2 and 0.3 V at vddq.
* A PMOS from vddq would have 0.4 V at most, and a gate below 0 V needs a supply the block lacks.
* Output devices are lvt: slvt leaks 7 nA a fin at ss, 1.6 uA for the stage, lvt 1.1 nA.
* 29 fins pull-up, 35 fins pull-down: 40 ohm small-signal at vddq/2 with all segments on (tt).
* Pre-driver sizes are first estimates, their speed is not measured by this block's bench.

* data inverter, drives eight NAND3 inputs
ndata_p data_bar d vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
ndata_n data_bar d vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
cw_data_bar data_bar vss {0.15f*wire*cscale}

* segment 0: pull-up on for d, seg0 and oe, pull-down on for not d, seg0 and oe
nup0_nand_pd up0_bar d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup0_nand_ps up0_bar seg0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup0_nand_po up0_bar oe vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup0_nand_nd up0_bar d up0_stack_top vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nup0_nand_ns up0_stack_top seg0 up0_stack_low vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.15e-07 pdej=1.15e-07
nup0_nand_no up0_stack_low oe vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
nup0_drive_p up0 up0_bar vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nup0_drive_n up0 up0_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
ndown0_nand_pd down0_bar data_bar vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown0_nand_ps down0_bar seg0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown0_nand_po down0_bar oe vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown0_nand_nd down0_bar data_bar down0_stack_top vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
ndown0_nand_ns down0_stack_top seg0 down0_stack_low vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.15e-07 pdej=1.15e-07
ndown0_nand_no down0_stack_low oe vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
ndown0_drive_p down0 down0_bar vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
ndown0_drive_n down0 down0_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
npull_up0 vddq up0 dq vss nmos_lvt l=20n nfin=29 asej=2.6622e-14 adej=2.6622e-14 psej=1.634e-06 pdej=1.634e-06
npull_down0 dq down0 vss vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06
cw_up0_bar up0_bar vss {0.15f*wire*cscale}
cw_up0_stack_top up0_stack_top vss {0.15f*wire*cscale}
cw_up0_stack_low up0_stack_low vss {0.15f*wire*cscale}
cw_up0 up0 vss {0.15f*wire*cscale}
cw_down0_bar down0_bar vss {0.15f*wire*cscale}
cw_down0_stack_top down0_stack_top vss {0.15f*wire*cscale}
cw_down0_stack_low down0_stack_low vss {0.15f*wire*cscale}
cw_down0 down0 vss {0.15f*wire*cscale}

* segment 1: pull-up on for d, seg1 and oe, pull-down on for not d, seg1 and oe
nup1_nand_pd up1_bar d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup1_nand_ps up1_bar seg1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup1_nand_po up1_bar oe vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup1_nand_nd up1_bar d up1_stack_top vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nup1_nand_ns up1_stack_top seg1 up1_stack_low vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.15e-07 pdej=1.15e-07
nup1_nand_no up1_stack_low oe vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
nup1_drive_p up1 up1_bar vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nup1_drive_n up1 up1_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
ndown1_nand_pd down1_bar data_bar vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown1_nand_ps down1_bar seg1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown1_nand_po down1_bar oe vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown1_nand_nd down1_bar data_bar down1_stack_top vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
ndown1_nand_ns down1_stack_top seg1 down1_stack_low vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.15e-07 pdej=1.15e-07
ndown1_nand_no down1_stack_low oe vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
ndown1_drive_p down1 down1_bar vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
ndown1_drive_n down1 down1_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
npull_up1 vddq up1 dq vss nmos_lvt l=20n nfin=29 asej=2.6622e-14 adej=2.6622e-14 psej=1.634e-06 pdej=1.634e-06
npull_down1 dq down1 vss vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06
cw_up1_bar up1_bar vss {0.15f*wire*cscale}
cw_up1_stack_top up1_stack_top vss {0.15f*wire*cscale}
cw_up1_stack_low up1_stack_low vss {0.15f*wire*cscale}
cw_up1 up1 vss {0.15f*wire*cscale}
cw_down1_bar down1_bar vss {0.15f*wire*cscale}
cw_down1_stack_top down1_stack_top vss {0.15f*wire*cscale}
cw_down1_stack_low down1_stack_low vss {0.15f*wire*cscale}
cw_down1 down1 vss {0.15f*wire*cscale}

* segment 2: pull-up on for d, seg2 and oe, pull-down on for not d, seg2 and oe
nup2_nand_pd up2_bar d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup2_nand_ps up2_bar seg2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup2_nand_po up2_bar oe vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup2_nand_nd up2_bar d up2_stack_top vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nup2_nand_ns up2_stack_top seg2 up2_stack_low vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.15e-07 pdej=1.15e-07
nup2_nand_no up2_stack_low oe vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
nup2_drive_p up2 up2_bar vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nup2_drive_n up2 up2_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
ndown2_nand_pd down2_bar data_bar vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown2_nand_ps down2_bar seg2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown2_nand_po down2_bar oe vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown2_nand_nd down2_bar data_bar down2_stack_top vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
ndown2_nand_ns down2_stack_top seg2 down2_stack_low vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.15e-07 pdej=1.15e-07
ndown2_nand_no down2_stack_low oe vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
ndown2_drive_p down2 down2_bar vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
ndown2_drive_n down2 down2_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
npull_up2 vddq up2 dq vss nmos_lvt l=20n nfin=29 asej=2.6622e-14 adej=2.6622e-14 psej=1.634e-06 pdej=1.634e-06
npull_down2 dq down2 vss vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06
cw_up2_bar up2_bar vss {0.15f*wire*cscale}
cw_up2_stack_top up2_stack_top vss {0.15f*wire*cscale}
cw_up2_stack_low up2_stack_low vss {0.15f*wire*cscale}
cw_up2 up2 vss {0.15f*wire*cscale}
cw_down2_bar down2_bar vss {0.15f*wire*cscale}
cw_down2_stack_top down2_stack_top vss {0.15f*wire*cscale}
cw_down2_stack_low down2_stack_low vss {0.15f*wire*cscale}
cw_down2 down2 vss {0.15f*wire*cscale}

* segment 3: pull-up on for d, seg3 and oe, pull-down on for not d, seg3 and oe
nup3_nand_pd up3_bar d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup3_nand_ps up3_bar seg3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup3_nand_po up3_bar oe vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup3_nand_nd up3_bar d up3_stack_top vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nup3_nand_ns up3_stack_top seg3 up3_stack_low vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.15e-07 pdej=1.15e-07
nup3_nand_no up3_stack_low oe vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
nup3_drive_p up3 up3_bar vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nup3_drive_n up3 up3_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
ndown3_nand_pd down3_bar data_bar vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown3_nand_ps down3_bar seg3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown3_nand_po down3_bar oe vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown3_nand_nd down3_bar data_bar down3_stack_top vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
ndown3_nand_ns down3_stack_top seg3 down3_stack_low vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.15e-07 pdej=1.15e-07
ndown3_nand_no down3_stack_low oe vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
ndown3_drive_p down3 down3_bar vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
ndown3_drive_n down3 down3_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
npull_up3 vddq up3 dq vss nmos_lvt l=20n nfin=29 asej=2.6622e-14 adej=2.6622e-14 psej=1.634e-06 pdej=1.634e-06
npull_down3 dq down3 vss vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06
cw_up3_bar up3_bar vss {0.15f*wire*cscale}
cw_up3_stack_top up3_stack_top vss {0.15f*wire*cscale}
cw_up3_stack_low up3_stack_low vss {0.15f*wire*cscale}
cw_up3 up3 vss {0.15f*wire*cscale}
cw_down3_bar down3_bar vss {0.15f*wire*cscale}
cw_down3_stack_top down3_stack_top vss {0.15f*wire*cscale}
cw_down3_stack_low down3_stack_low vss {0.15f*wire*cscale}
cw_down3 down3 vss {0.15f*wire*cscale}

* segment 4: pull-up on for d, seg4 and oe, pull-down on for not d, seg4 and oe
nup4_nand_pd up4_bar d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup4_nand_ps up4_bar seg4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup4_nand_po up4_bar oe vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup4_nand_nd up4_bar d up4_stack_top vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nup4_nand_ns up4_stack_top seg4 up4_stack_low vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.15e-07 pdej=1.15e-07
nup4_nand_no up4_stack_low oe vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
nup4_drive_p up4 up4_bar vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nup4_drive_n up4 up4_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
ndown4_nand_pd down4_bar data_bar vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown4_nand_ps down4_bar seg4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown4_nand_po down4_bar oe vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown4_nand_nd down4_bar data_bar down4_stack_top vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
ndown4_nand_ns down4_stack_top seg4 down4_stack_low vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.15e-07 pdej=1.15e-07
ndown4_nand_no down4_stack_low oe vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
ndown4_drive_p down4 down4_bar vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
ndown4_drive_n down4 down4_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
npull_up4 vddq up4 dq vss nmos_lvt l=20n nfin=29 asej=2.6622e-14 adej=2.6622e-14 psej=1.634e-06 pdej=1.634e-06
npull_down4 dq down4 vss vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06
cw_up4_bar up4_bar vss {0.15f*wire*cscale}
cw_up4_stack_top up4_stack_top vss {0.15f*wire*cscale}
cw_up4_stack_low up4_stack_low vss {0.15f*wire*cscale}
cw_up4 up4 vss {0.15f*wire*cscale}
cw_down4_bar down4_bar vss {0.15f*wire*cscale}
cw_down4_stack_top down4_stack_top vss {0.15f*wire*cscale}
cw_down4_stack_low down4_stack_low vss {0.15f*wire*cscale}
cw_down4 down4 vss {0.15f*wire*cscale}

* segment 5: pull-up on for d, seg5 and oe, pull-down on for not d, seg5 and oe
nup5_nand_pd up5_bar d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup5_nand_ps up5_bar seg5 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup5_nand_po up5_bar oe vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup5_nand_nd up5_bar d up5_stack_top vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nup5_nand_ns up5_stack_top seg5 up5_stack_low vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.15e-07 pdej=1.15e-07
nup5_nand_no up5_stack_low oe vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
nup5_drive_p up5 up5_bar vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nup5_drive_n up5 up5_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
ndown5_nand_pd down5_bar data_bar vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown5_nand_ps down5_bar seg5 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown5_nand_po down5_bar oe vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown5_nand_nd down5_bar data_bar down5_stack_top vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
ndown5_nand_ns down5_stack_top seg5 down5_stack_low vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.15e-07 pdej=1.15e-07
ndown5_nand_no down5_stack_low oe vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
ndown5_drive_p down5 down5_bar vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
ndown5_drive_n down5 down5_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
npull_up5 vddq up5 dq vss nmos_lvt l=20n nfin=29 asej=2.6622e-14 adej=2.6622e-14 psej=1.634e-06 pdej=1.634e-06
npull_down5 dq down5 vss vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06
cw_up5_bar up5_bar vss {0.15f*wire*cscale}
cw_up5_stack_top up5_stack_top vss {0.15f*wire*cscale}
cw_up5_stack_low up5_stack_low vss {0.15f*wire*cscale}
cw_up5 up5 vss {0.15f*wire*cscale}
cw_down5_bar down5_bar vss {0.15f*wire*cscale}
cw_down5_stack_top down5_stack_top vss {0.15f*wire*cscale}
cw_down5_stack_low down5_stack_low vss {0.15f*wire*cscale}
cw_down5 down5 vss {0.15f*wire*cscale}

* segment 6: pull-up on for d, seg6 and oe, pull-down on for not d, seg6 and oe
nup6_nand_pd up6_bar d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup6_nand_ps up6_bar seg6 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup6_nand_po up6_bar oe vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup6_nand_nd up6_bar d up6_stack_top vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nup6_nand_ns up6_stack_top seg6 up6_stack_low vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.15e-07 pdej=1.15e-07
nup6_nand_no up6_stack_low oe vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
nup6_drive_p up6 up6_bar vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nup6_drive_n up6 up6_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
ndown6_nand_pd down6_bar data_bar vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown6_nand_ps down6_bar seg6 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown6_nand_po down6_bar oe vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown6_nand_nd down6_bar data_bar down6_stack_top vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
ndown6_nand_ns down6_stack_top seg6 down6_stack_low vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.15e-07 pdej=1.15e-07
ndown6_nand_no down6_stack_low oe vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
ndown6_drive_p down6 down6_bar vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
ndown6_drive_n down6 down6_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
npull_up6 vddq up6 dq vss nmos_lvt l=20n nfin=29 asej=2.6622e-14 adej=2.6622e-14 psej=1.634e-06 pdej=1.634e-06
npull_down6 dq down6 vss vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06
cw_up6_bar up6_bar vss {0.15f*wire*cscale}
cw_up6_stack_top up6_stack_top vss {0.15f*wire*cscale}
cw_up6_stack_low up6_stack_low vss {0.15f*wire*cscale}
cw_up6 up6 vss {0.15f*wire*cscale}
cw_down6_bar down6_bar vss {0.15f*wire*cscale}
cw_down6_stack_top down6_stack_top vss {0.15f*wire*cscale}
cw_down6_stack_low down6_stack_low vss {0.15f*wire*cscale}
cw_down6 down6 vss {0.15f*wire*cscale}

* segment 7: pull-up on for d, seg7 and oe, pull-down on for not d, seg7 and oe
nup7_nand_pd up7_bar d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup7_nand_ps up7_bar seg7 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup7_nand_po up7_bar oe vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
nup7_nand_nd up7_bar d up7_stack_top vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
nup7_nand_ns up7_stack_top seg7 up7_stack_low vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.15e-07 pdej=1.15e-07
nup7_nand_no up7_stack_low oe vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
nup7_drive_p up7 up7_bar vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
nup7_drive_n up7 up7_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
ndown7_nand_pd down7_bar data_bar vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown7_nand_ps down7_bar seg7 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown7_nand_po down7_bar oe vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
ndown7_nand_nd down7_bar data_bar down7_stack_top vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=2.3e-07
ndown7_nand_ns down7_stack_top seg7 down7_stack_low vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.15e-07 pdej=1.15e-07
ndown7_nand_no down7_stack_low oe vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=2.3e-07 pdej=1.15e-07
ndown7_drive_p down7 down7_bar vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
ndown7_drive_n down7 down7_bar vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
npull_up7 vddq up7 dq vss nmos_lvt l=20n nfin=29 asej=2.6622e-14 adej=2.6622e-14 psej=1.634e-06 pdej=1.634e-06
npull_down7 dq down7 vss vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06
cw_up7_bar up7_bar vss {0.15f*wire*cscale}
cw_up7_stack_top up7_stack_top vss {0.15f*wire*cscale}
cw_up7_stack_low up7_stack_low vss {0.15f*wire*cscale}
cw_up7 up7 vss {0.15f*wire*cscale}
cw_down7_bar down7_bar vss {0.15f*wire*cscale}
cw_down7_stack_top down7_stack_top vss {0.15f*wire*cscale}
cw_down7_stack_low down7_stack_low vss {0.15f*wire*cscale}
cw_down7 down7 vss {0.15f*wire*cscale}

cw_dq dq vss {0.15f*wire*cscale}
.ends tx_driver
