* kudra_afe: receive slice analog front end, leaf cells wired at SPICE level

.subckt kudra_afe VDD VSS RXP RXN CKI CKIB CKQ CKQB IREF CAL
+ PID_POL[1] PID_POL[0]
+ PID_WT[15] PID_WT[14] PID_WT[13] PID_WT[12] PID_WT[11] PID_WT[10] PID_WT[9] PID_WT[8]
+ PID_WT[7] PID_WT[6] PID_WT[5] PID_WT[4] PID_WT[3] PID_WT[2] PID_WT[1] PID_WT[0]
+ PIE_POL[1] PIE_POL[0]
+ PIE_WT[15] PIE_WT[14] PIE_WT[13] PIE_WT[12] PIE_WT[11] PIE_WT[10] PIE_WT[9] PIE_WT[8]
+ PIE_WT[7] PIE_WT[6] PIE_WT[5] PIE_WT[4] PIE_WT[3] PIE_WT[2] PIE_WT[1] PIE_WT[0]
+ TRIM_D0[6] TRIM_D0[5] TRIM_D0[4] TRIM_D0[3] TRIM_D0[2] TRIM_D0[1] TRIM_D0[0]
+ TRIM_E0[6] TRIM_E0[5] TRIM_E0[4] TRIM_E0[3] TRIM_E0[2] TRIM_E0[1] TRIM_E0[0]
+ TRIM_D1[6] TRIM_D1[5] TRIM_D1[4] TRIM_D1[3] TRIM_D1[2] TRIM_D1[1] TRIM_D1[0]
+ TRIM_E1[6] TRIM_E1[5] TRIM_E1[4] TRIM_E1[3] TRIM_E1[2] TRIM_E1[1] TRIM_E1[0]
+ DATA[9] DATA[8] DATA[7] DATA[6] DATA[5] DATA[4] DATA[3] DATA[2] DATA[1] DATA[0]
+ EDGE[9] EDGE[8] EDGE[7] EDGE[6] EDGE[5] EDGE[4] EDGE[3] EDGE[2] EDGE[1] EDGE[0]
+ CLK200

* termination, equalizer, bias
xterm RXP RXN INP INN VCM CAL VDD VSS rx_term
xctle INP INN OUTP OUTN VBN VDD VSS ctle
xbias IREF VBN VCM VDD VSS bias

* clock path
xclocks CKI CKIB CKQ CKQB VBN
+ PID_POL[1] PID_POL[0]
+ PID_WT[15] PID_WT[14] PID_WT[13] PID_WT[12] PID_WT[11] PID_WT[10] PID_WT[9] PID_WT[8]
+ PID_WT[7] PID_WT[6] PID_WT[5] PID_WT[4] PID_WT[3] PID_WT[2] PID_WT[1] PID_WT[0]
+ PIE_POL[1] PIE_POL[0]
+ PIE_WT[15] PIE_WT[14] PIE_WT[13] PIE_WT[12] PIE_WT[11] PIE_WT[10] PIE_WT[9] PIE_WT[8]
+ PIE_WT[7] PIE_WT[6] PIE_WT[5] PIE_WT[4] PIE_WT[3] PIE_WT[2] PIE_WT[1] PIE_WT[0]
+ DSCK DSCKB DLCK DLCKB ESCK ESCKB ELCK ELCKB VDD VSS kudra_clocks

* samplers, half 0 on the true clocks and half 1 on the complements
xhalf0 OUTP OUTN DSCK ESCK
+ TRIM_D0[6] TRIM_D0[5] TRIM_D0[4] TRIM_D0[3] TRIM_D0[2] TRIM_D0[1] TRIM_D0[0]
+ TRIM_E0[6] TRIM_E0[5] TRIM_E0[4] TRIM_E0[3] TRIM_E0[2] TRIM_E0[1] TRIM_E0[0]
+ D0 D0B E0 E0B VDD VSS sampler_pair
xhalf1 OUTP OUTN DSCKB ESCKB
+ TRIM_D1[6] TRIM_D1[5] TRIM_D1[4] TRIM_D1[3] TRIM_D1[2] TRIM_D1[1] TRIM_D1[0]
+ TRIM_E1[6] TRIM_E1[5] TRIM_E1[4] TRIM_E1[3] TRIM_E1[2] TRIM_E1[1] TRIM_E1[0]
+ D1 D1B E1 E1B VDD VSS sampler_pair

* retiming, demultiplexing, word clock
xretimer D0 E0 D1 E1 DLCK DLCKB ELCK ELCKB RD0 RE0 RD1 RE1 VDD VSS retimer
xdemux_d0 RD0 DLCK LOAD DATA[8] DATA[6] DATA[4] DATA[2] DATA[0] VDD VSS demux5
xdemux_d1 RD1 DLCK LOAD DATA[9] DATA[7] DATA[5] DATA[3] DATA[1] VDD VSS demux5
xdemux_e0 RE0 DLCK LOAD EDGE[8] EDGE[6] EDGE[4] EDGE[2] EDGE[0] VDD VSS demux5
xdemux_e1 RE1 DLCK LOAD EDGE[9] EDGE[7] EDGE[5] EDGE[3] EDGE[1] VDD VSS demux5
xdiv DLCK LOAD CLK200 VDD VSS div5

* wire loads between blocks (estimates before layout)
xw_inp INP VSS cparasitic c=5f
xw_inn INN VSS cparasitic c=5f
xw_outp OUTP VSS cparasitic c=20f
xw_outn OUTN VSS cparasitic c=20f
xw_d0 D0 VSS cparasitic c=5f
xw_d1 D1 VSS cparasitic c=5f
xw_e0 E0 VSS cparasitic c=5f
xw_e1 E1 VSS cparasitic c=5f
xw_load LOAD VSS cparasitic c=10f
.ends kudra_afe
