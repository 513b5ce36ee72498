* kudra lane: source, channel, package and the transistor slice

* supplies: the slice alone on vafe, so its energy is measured apart from the loads
vafe vdd_afe 0 {vdd}
vload vdd_load 0 {vdd}

* far end: source legs come from the stimulus file, 50 ohm each
rsrcp srcp chp 50
rsrcn srcn chn 50
xchannel chp chn padp padn 0 kudra_channel
xpackage padp padn 0 kudra_package

* bench clocks behind 50 ohm
rcki cki_src cki 50
rckib ckib_src ckib 50
rckq ckq_src ckq 50
rckqb ckqb_src ckqb 50

* chip bias reference
iref vdd_afe iref 50u

xafe vdd_afe 0 padp padn cki ckib ckq ckqb iref cal
+ pid_pol[1] pid_pol[0]
+ pid_wt[15] pid_wt[14] pid_wt[13] pid_wt[12] pid_wt[11] pid_wt[10] pid_wt[9] pid_wt[8]
+ pid_wt[7] pid_wt[6] pid_wt[5] pid_wt[4] pid_wt[3] pid_wt[2] pid_wt[1] pid_wt[0]
+ pie_pol[1] pie_pol[0]
+ pie_wt[15] pie_wt[14] pie_wt[13] pie_wt[12] pie_wt[11] pie_wt[10] pie_wt[9] pie_wt[8]
+ pie_wt[7] pie_wt[6] pie_wt[5] pie_wt[4] pie_wt[3] pie_wt[2] pie_wt[1] pie_wt[0]
+ trim_d0[5] trim_d0[4] trim_d0[3] trim_d0[2] trim_d0[1] trim_d0[0]
+ trim_e0[5] trim_e0[4] trim_e0[3] trim_e0[2] trim_e0[1] trim_e0[0]
+ trim_d1[5] trim_d1[4] trim_d1[3] trim_d1[2] trim_d1[1] trim_d1[0]
+ trim_e1[5] trim_e1[4] trim_e1[3] trim_e1[2] trim_e1[1] trim_e1[0]
+ data[9] data[8] data[7] data[6] data[5] data[4] data[3] data[2] data[1] data[0]
+ edge[9] edge[8] edge[7] edge[6] edge[5] edge[4] edge[3] edge[2] edge[1] edge[0]
+ clk200 kudra_afe

* logic inputs as the next stage: one kit inverter on each word bit and the word clock
xl_d9 ld9 data[9] vdd_load 0 sg13g2_inv_1
xl_d8 ld8 data[8] vdd_load 0 sg13g2_inv_1
xl_d7 ld7 data[7] vdd_load 0 sg13g2_inv_1
xl_d6 ld6 data[6] vdd_load 0 sg13g2_inv_1
xl_d5 ld5 data[5] vdd_load 0 sg13g2_inv_1
xl_d4 ld4 data[4] vdd_load 0 sg13g2_inv_1
xl_d3 ld3 data[3] vdd_load 0 sg13g2_inv_1
xl_d2 ld2 data[2] vdd_load 0 sg13g2_inv_1
xl_d1 ld1 data[1] vdd_load 0 sg13g2_inv_1
xl_d0 ld0 data[0] vdd_load 0 sg13g2_inv_1
xl_e9 le9 edge[9] vdd_load 0 sg13g2_inv_1
xl_e8 le8 edge[8] vdd_load 0 sg13g2_inv_1
xl_e7 le7 edge[7] vdd_load 0 sg13g2_inv_1
xl_e6 le6 edge[6] vdd_load 0 sg13g2_inv_1
xl_e5 le5 edge[5] vdd_load 0 sg13g2_inv_1
xl_e4 le4 edge[4] vdd_load 0 sg13g2_inv_1
xl_e3 le3 edge[3] vdd_load 0 sg13g2_inv_1
xl_e2 le2 edge[2] vdd_load 0 sg13g2_inv_1
xl_e1 le1 edge[1] vdd_load 0 sg13g2_inv_1
xl_e0 le0 edge[0] vdd_load 0 sg13g2_inv_1
xl_clk lclk clk200 vdd_load 0 sg13g2_inv_1
