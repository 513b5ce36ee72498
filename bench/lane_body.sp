* kudra lane: source, channel, package and the transistor slice

* supplies: the slice alone on vafe, so its energy is measured apart from the loads
vafe vdd_afe 0 {vdd}
vload vdd_load 0 {vdd}

* far end: the source and its 50 ohm legs come from the stimulus file
xchannel chp chn padp padn 0 kudra_channel
xpackage padp padn 0 kudra_package

* chip bias reference
iref vdd_afe iref 50u

xafe vdd_afe 0 padp padn cki ckib ckq ckqb iref cal
+ pid_pol_1 pid_pol_0
+ pid_wt_15 pid_wt_14 pid_wt_13 pid_wt_12 pid_wt_11 pid_wt_10 pid_wt_9 pid_wt_8
+ pid_wt_7 pid_wt_6 pid_wt_5 pid_wt_4 pid_wt_3 pid_wt_2 pid_wt_1 pid_wt_0
+ pie_pol_1 pie_pol_0
+ pie_wt_15 pie_wt_14 pie_wt_13 pie_wt_12 pie_wt_11 pie_wt_10 pie_wt_9 pie_wt_8
+ pie_wt_7 pie_wt_6 pie_wt_5 pie_wt_4 pie_wt_3 pie_wt_2 pie_wt_1 pie_wt_0
+ trim_d0_6 trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0
+ trim_e0_6 trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0
+ trim_d1_6 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0
+ trim_e1_6 trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0
+ data_9 data_8 data_7 data_6 data_5 data_4 data_3 data_2 data_1 data_0
+ edge_9 edge_8 edge_7 edge_6 edge_5 edge_4 edge_3 edge_2 edge_1 edge_0
+ clk200 kudra_afe

* logic inputs as the next stage: one kit inverter on each word bit and the word clock
xl_d9 ld9 data_9 vdd_load 0 sg13g2_inv_1
xl_d8 ld8 data_8 vdd_load 0 sg13g2_inv_1
xl_d7 ld7 data_7 vdd_load 0 sg13g2_inv_1
xl_d6 ld6 data_6 vdd_load 0 sg13g2_inv_1
xl_d5 ld5 data_5 vdd_load 0 sg13g2_inv_1
xl_d4 ld4 data_4 vdd_load 0 sg13g2_inv_1
xl_d3 ld3 data_3 vdd_load 0 sg13g2_inv_1
xl_d2 ld2 data_2 vdd_load 0 sg13g2_inv_1
xl_d1 ld1 data_1 vdd_load 0 sg13g2_inv_1
xl_d0 ld0 data_0 vdd_load 0 sg13g2_inv_1
xl_e9 le9 edge_9 vdd_load 0 sg13g2_inv_1
xl_e8 le8 edge_8 vdd_load 0 sg13g2_inv_1
xl_e7 le7 edge_7 vdd_load 0 sg13g2_inv_1
xl_e6 le6 edge_6 vdd_load 0 sg13g2_inv_1
xl_e5 le5 edge_5 vdd_load 0 sg13g2_inv_1
xl_e4 le4 edge_4 vdd_load 0 sg13g2_inv_1
xl_e3 le3 edge_3 vdd_load 0 sg13g2_inv_1
xl_e2 le2 edge_2 vdd_load 0 sg13g2_inv_1
xl_e1 le1 edge_1 vdd_load 0 sg13g2_inv_1
xl_e0 le0 edge_0 vdd_load 0 sg13g2_inv_1
xl_clk lclk clk200 vdd_load 0 sg13g2_inv_1
