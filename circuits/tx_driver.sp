* tx_driver: segmented NMOS-over-NMOS output stage from vddq, high-Z when oe is low
.subckt tx_driver vdd vss vddq d seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 oe dq

* Pull-up is an NMOS whose gate goes to vdd: 0.5 V gate drive at vddq/2 and 0.3 V at vddq.
* A PMOS from vddq would have 0.4 V at most, and a gate below 0 V needs a supply the block lacks.
* Output devices are lvt: slvt leaks 7 nA a fin at ss, 1.6 uA for the stage, lvt 1.1 nA.
* 29 fins pull-up, 35 fins pull-down: 40 ohm small-signal at vddq/2 with all segments on (tt).
* d and oe are gated once for all segments, and each segment passes the gated level to its
* output gates through a transmission gate, with a clamp that holds the gate low while the
* segment is off. That takes 10 device lines a segment where a NAND3 and an inverter on
* each side took 16, because every device line costs the lane's run time at every time point.
* Pre-driver sizes are first estimates, their speed is not measured by this block's bench.

* data inverter
ndata_p data_bar d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ drives one NAND2 input
ndata_n data_bar d vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ drives one NAND2 input
cw_data_bar data_bar vss {0.15f*wire*cscale}

* up_on: high for d and oe, common to the eight segments
nup_nand_pd up_on_bar d vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07  $ NAND2 into the 80-fin inverter
nup_nand_po up_on_bar oe vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07  $ NAND2 into the 80-fin inverter
nup_nand_nd up_on_bar d up_stack vss nmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=1.96e-07 pdej=3.92e-07  $ stacked, twice the pmos
nup_nand_no up_stack oe vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=2.754e-15 psej=3.92e-07 pdej=1.96e-07  $ stacked, twice the pmos
nup_drive_p up_on up_on_bar vdd vdd pmos_lvt l=20n nfin=48 asej=4.4064e-14 adej=4.4064e-14 psej=2.66e-06 pdej=2.66e-06  $ eight segments' 6-fin drivers
nup_drive_n up_on up_on_bar vss vss nmos_lvt l=20n nfin=32 asej=2.9376e-14 adej=2.9376e-14 psej=1.796e-06 pdej=1.796e-06  $ eight segments' 4-fin drivers
cw_up_on_bar up_on_bar vss {0.15f*wire*cscale}
cw_up_stack up_stack vss {0.15f*wire*cscale}
* up_on runs across the eight segments, about 5 um
cw_up_on up_on vss {1f*wire*cscale}

* down_on: high for not d and oe, common to the eight segments
ndown_nand_pd down_on_bar data_bar vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07  $ NAND2 into the 80-fin inverter
ndown_nand_po down_on_bar oe vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07  $ NAND2 into the 80-fin inverter
ndown_nand_nd down_on_bar data_bar down_stack vss nmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=1.96e-07 pdej=3.92e-07  $ stacked, twice the pmos
ndown_nand_no down_stack oe vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=2.754e-15 psej=3.92e-07 pdej=1.96e-07  $ stacked, twice the pmos
ndown_drive_p down_on down_on_bar vdd vdd pmos_lvt l=20n nfin=48 asej=4.4064e-14 adej=4.4064e-14 psej=2.66e-06 pdej=2.66e-06  $ eight segments' 6-fin drivers
ndown_drive_n down_on down_on_bar vss vss nmos_lvt l=20n nfin=32 asej=2.9376e-14 adej=2.9376e-14 psej=1.796e-06 pdej=1.796e-06  $ eight segments' 4-fin drivers
cw_down_on_bar down_on_bar vss {0.15f*wire*cscale}
cw_down_stack down_stack vss {0.15f*wire*cscale}
* down_on runs across the eight segments, about 5 um
cw_down_on down_on vss {1f*wire*cscale}

* segment 0: output gates follow up_on and down_on while seg0 is high, held low otherwise
nseg0_invert_p seg0_bar seg0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ two pmos gates and two clamps
nseg0_invert_n seg0_bar seg0 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ two pmos gates and two clamps
nup0_pass_n up_on seg0 up0 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
nup0_pass_p up_on seg0_bar up0 vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
nup0_clamp up0 seg0_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ static hold of an off segment
ndown0_pass_n down_on seg0 down0 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
ndown0_pass_p down_on seg0_bar down0 vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
ndown0_clamp down0 seg0_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ static hold of an off segment
npull_up0 vddq up0 dq vss nmos_lvt l=20n nfin=29 asej=2.6622e-14 adej=2.6622e-14 psej=1.634e-06 pdej=1.634e-06  $ 320 ohm a segment at tt
npull_down0 dq down0 vss vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06  $ 320 ohm a segment at tt
cw_seg0_bar seg0_bar vss {0.15f*wire*cscale}
cw_up0 up0 vss {0.15f*wire*cscale}
cw_down0 down0 vss {0.15f*wire*cscale}

* segment 1: output gates follow up_on and down_on while seg1 is high, held low otherwise
nseg1_invert_p seg1_bar seg1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ two pmos gates and two clamps
nseg1_invert_n seg1_bar seg1 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ two pmos gates and two clamps
nup1_pass_n up_on seg1 up1 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
nup1_pass_p up_on seg1_bar up1 vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
nup1_clamp up1 seg1_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ static hold of an off segment
ndown1_pass_n down_on seg1 down1 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
ndown1_pass_p down_on seg1_bar down1 vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
ndown1_clamp down1 seg1_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ static hold of an off segment
npull_up1 vddq up1 dq vss nmos_lvt l=20n nfin=29 asej=2.6622e-14 adej=2.6622e-14 psej=1.634e-06 pdej=1.634e-06  $ 320 ohm a segment at tt
npull_down1 dq down1 vss vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06  $ 320 ohm a segment at tt
cw_seg1_bar seg1_bar vss {0.15f*wire*cscale}
cw_up1 up1 vss {0.15f*wire*cscale}
cw_down1 down1 vss {0.15f*wire*cscale}

* segment 2: output gates follow up_on and down_on while seg2 is high, held low otherwise
nseg2_invert_p seg2_bar seg2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ two pmos gates and two clamps
nseg2_invert_n seg2_bar seg2 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ two pmos gates and two clamps
nup2_pass_n up_on seg2 up2 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
nup2_pass_p up_on seg2_bar up2 vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
nup2_clamp up2 seg2_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ static hold of an off segment
ndown2_pass_n down_on seg2 down2 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
ndown2_pass_p down_on seg2_bar down2 vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
ndown2_clamp down2 seg2_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ static hold of an off segment
npull_up2 vddq up2 dq vss nmos_lvt l=20n nfin=29 asej=2.6622e-14 adej=2.6622e-14 psej=1.634e-06 pdej=1.634e-06  $ 320 ohm a segment at tt
npull_down2 dq down2 vss vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06  $ 320 ohm a segment at tt
cw_seg2_bar seg2_bar vss {0.15f*wire*cscale}
cw_up2 up2 vss {0.15f*wire*cscale}
cw_down2 down2 vss {0.15f*wire*cscale}

* segment 3: output gates follow up_on and down_on while seg3 is high, held low otherwise
nseg3_invert_p seg3_bar seg3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ two pmos gates and two clamps
nseg3_invert_n seg3_bar seg3 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ two pmos gates and two clamps
nup3_pass_n up_on seg3 up3 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
nup3_pass_p up_on seg3_bar up3 vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
nup3_clamp up3 seg3_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ static hold of an off segment
ndown3_pass_n down_on seg3 down3 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
ndown3_pass_p down_on seg3_bar down3 vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
ndown3_clamp down3 seg3_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ static hold of an off segment
npull_up3 vddq up3 dq vss nmos_lvt l=20n nfin=29 asej=2.6622e-14 adej=2.6622e-14 psej=1.634e-06 pdej=1.634e-06  $ 320 ohm a segment at tt
npull_down3 dq down3 vss vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06  $ 320 ohm a segment at tt
cw_seg3_bar seg3_bar vss {0.15f*wire*cscale}
cw_up3 up3 vss {0.15f*wire*cscale}
cw_down3 down3 vss {0.15f*wire*cscale}

* segment 4: output gates follow up_on and down_on while seg4 is high, held low otherwise
nseg4_invert_p seg4_bar seg4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ two pmos gates and two clamps
nseg4_invert_n seg4_bar seg4 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ two pmos gates and two clamps
nup4_pass_n up_on seg4 up4 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
nup4_pass_p up_on seg4_bar up4 vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
nup4_clamp up4 seg4_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ static hold of an off segment
ndown4_pass_n down_on seg4 down4 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
ndown4_pass_p down_on seg4_bar down4 vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
ndown4_clamp down4 seg4_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ static hold of an off segment
npull_up4 vddq up4 dq vss nmos_lvt l=20n nfin=29 asej=2.6622e-14 adej=2.6622e-14 psej=1.634e-06 pdej=1.634e-06  $ 320 ohm a segment at tt
npull_down4 dq down4 vss vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06  $ 320 ohm a segment at tt
cw_seg4_bar seg4_bar vss {0.15f*wire*cscale}
cw_up4 up4 vss {0.15f*wire*cscale}
cw_down4 down4 vss {0.15f*wire*cscale}

* segment 5: output gates follow up_on and down_on while seg5 is high, held low otherwise
nseg5_invert_p seg5_bar seg5 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ two pmos gates and two clamps
nseg5_invert_n seg5_bar seg5 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ two pmos gates and two clamps
nup5_pass_n up_on seg5 up5 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
nup5_pass_p up_on seg5_bar up5 vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
nup5_clamp up5 seg5_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ static hold of an off segment
ndown5_pass_n down_on seg5 down5 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
ndown5_pass_p down_on seg5_bar down5 vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
ndown5_clamp down5 seg5_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ static hold of an off segment
npull_up5 vddq up5 dq vss nmos_lvt l=20n nfin=29 asej=2.6622e-14 adej=2.6622e-14 psej=1.634e-06 pdej=1.634e-06  $ 320 ohm a segment at tt
npull_down5 dq down5 vss vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06  $ 320 ohm a segment at tt
cw_seg5_bar seg5_bar vss {0.15f*wire*cscale}
cw_up5 up5 vss {0.15f*wire*cscale}
cw_down5 down5 vss {0.15f*wire*cscale}

* segment 6: output gates follow up_on and down_on while seg6 is high, held low otherwise
nseg6_invert_p seg6_bar seg6 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ two pmos gates and two clamps
nseg6_invert_n seg6_bar seg6 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ two pmos gates and two clamps
nup6_pass_n up_on seg6 up6 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
nup6_pass_p up_on seg6_bar up6 vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
nup6_clamp up6 seg6_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ static hold of an off segment
ndown6_pass_n down_on seg6 down6 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
ndown6_pass_p down_on seg6_bar down6 vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
ndown6_clamp down6 seg6_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ static hold of an off segment
npull_up6 vddq up6 dq vss nmos_lvt l=20n nfin=29 asej=2.6622e-14 adej=2.6622e-14 psej=1.634e-06 pdej=1.634e-06  $ 320 ohm a segment at tt
npull_down6 dq down6 vss vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06  $ 320 ohm a segment at tt
cw_seg6_bar seg6_bar vss {0.15f*wire*cscale}
cw_up6 up6 vss {0.15f*wire*cscale}
cw_down6 down6 vss {0.15f*wire*cscale}

* segment 7: output gates follow up_on and down_on while seg7 is high, held low otherwise
nseg7_invert_p seg7_bar seg7 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ two pmos gates and two clamps
nseg7_invert_n seg7_bar seg7 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ two pmos gates and two clamps
nup7_pass_n up_on seg7 up7 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
nup7_pass_p up_on seg7_bar up7 vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
nup7_clamp up7 seg7_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ static hold of an off segment
ndown7_pass_n down_on seg7 down7 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
ndown7_pass_p down_on seg7_bar down7 vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07  $ as the former 6-fin driver
ndown7_clamp down7 seg7_bar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07  $ static hold of an off segment
npull_up7 vddq up7 dq vss nmos_lvt l=20n nfin=29 asej=2.6622e-14 adej=2.6622e-14 psej=1.634e-06 pdej=1.634e-06  $ 320 ohm a segment at tt
npull_down7 dq down7 vss vss nmos_lvt l=20n nfin=35 asej=3.213e-14 adej=3.213e-14 psej=1.958e-06 pdej=1.958e-06  $ 320 ohm a segment at tt
cw_seg7_bar seg7_bar vss {0.15f*wire*cscale}
cw_up7 up7 vss {0.15f*wire*cscale}
cw_down7 down7 vss {0.15f*wire*cscale}

cw_dq dq vss {0.15f*wire*cscale}
.ends tx_driver
