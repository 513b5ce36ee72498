* kudra_clocks: clock receiver, data and edge interpolators

.subckt kudra_clocks CKI CKIB CKQ CKQB VBN
+ PID_POL[1] PID_POL[0]
+ PID_WT[15] PID_WT[14] PID_WT[13] PID_WT[12] PID_WT[11] PID_WT[10] PID_WT[9] PID_WT[8]
+ PID_WT[7] PID_WT[6] PID_WT[5] PID_WT[4] PID_WT[3] PID_WT[2] PID_WT[1] PID_WT[0]
+ PIE_POL[1] PIE_POL[0]
+ PIE_WT[15] PIE_WT[14] PIE_WT[13] PIE_WT[12] PIE_WT[11] PIE_WT[10] PIE_WT[9] PIE_WT[8]
+ PIE_WT[7] PIE_WT[6] PIE_WT[5] PIE_WT[4] PIE_WT[3] PIE_WT[2] PIE_WT[1] PIE_WT[0]
+ DSCK DSCKB DLCK DLCKB ESCK ESCKB ELCK ELCKB VDD VSS

xreceiver CKI CKIB CKQ CKQB I IB Q QB VDD VSS clk_receiver

xpi_data I IB Q QB VBN PID_POL[1] PID_POL[0]
+ PID_WT[15] PID_WT[14] PID_WT[13] PID_WT[12] PID_WT[11] PID_WT[10] PID_WT[9] PID_WT[8]
+ PID_WT[7] PID_WT[6] PID_WT[5] PID_WT[4] PID_WT[3] PID_WT[2] PID_WT[1] PID_WT[0]
+ DSCK DSCKB DLCK DLCKB VDD VSS pi

xpi_edge I IB Q QB VBN PIE_POL[1] PIE_POL[0]
+ PIE_WT[15] PIE_WT[14] PIE_WT[13] PIE_WT[12] PIE_WT[11] PIE_WT[10] PIE_WT[9] PIE_WT[8]
+ PIE_WT[7] PIE_WT[6] PIE_WT[5] PIE_WT[4] PIE_WT[3] PIE_WT[2] PIE_WT[1] PIE_WT[0]
+ ESCK ESCKB ELCK ELCKB VDD VSS pi

* wire loads between blocks (estimates before layout)
xw_i I VSS cparasitic c=20f
xw_ib IB VSS cparasitic c=20f
xw_q Q VSS cparasitic c=20f
xw_qb QB VSS cparasitic c=20f
xw_dsck DSCK VSS cparasitic c=10f
xw_dsckb DSCKB VSS cparasitic c=10f
xw_esck ESCK VSS cparasitic c=10f
xw_esckb ESCKB VSS cparasitic c=10f
xw_dlck DLCK VSS cparasitic c=30f
xw_dlckb DLCKB VSS cparasitic c=10f
xw_elck ELCK VSS cparasitic c=30f
xw_elckb ELCKB VSS cparasitic c=10f

* Dummy on ELCK so that both interpolators drive the same logic load. DLCK reaches the retimer,
* four demux5 and div5, ELCK only the retimer. Every one of those clock pins is drawn as a local
* inverter (0.5u/1u), so the dummy is a first estimate made of the gates of five such inverters,
* about 11 fF. It must follow those cells if their clock inputs change.
xdummy_n VSS ELCK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=5
xdummy_p VDD ELCK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=5
.ends kudra_clocks
