* sampler_pair stand-in with known apertures and thresholds, for the retimer deck's single transient
* Its lossless lines read freed memory from a run's second transient on (the sampler and aperture
* decks take tests/cases/sampler/standin.spice), and the ramps of that stand-in stalled the time
* step in the retimer deck's 42 ns.
.model standin_switch sw vt=0.6 vh=0.001 ron=1 roff=1e12

* One sampler samples delay after CK crosses 0.6 V, and its outputs follow output_delay later.
* The clock is copied by a B-source so that the delay line does not load the bench's driver.
.subckt standin_half IN CK Q QB VSS delay=40p output_delay=60p stuck=0
bcopy ck_copy VSS v=v(CK)
tline ck_copy VSS late VSS z0=1k td={delay}
rline late VSS 1k
blate_n late_n VSS v=1.2 - v(late)
smaster IN master late_n VSS standin_switch
cmaster master VSS 10f
bmaster master_copy VSS v=v(master)
sslave master_copy slave late VSS standin_switch
cslave slave VSS 10f
bdecision decision VSS v={stuck} > 0 ? 0 : 0.6 + 0.6 * tanh(v(slave) * 2000)
tout decision VSS decision_late VSS z0=1k td={output_delay}
rout decision_late VSS 1k
bq Q VSS v=v(decision_late)
bqb QB VSS v=1.2 - v(decision_late)
.ends

* threshold = offset + code x up for positive codes, offset + code x down for negative ones,
* plus gap from code gap_code upwards (a step widened by gap below that code)
.subckt standin_trim T6 T5 T4 T3 T2 T1 T0 THRESHOLD VSS offset=0 up=3m down=3m gap=0 gap_code=0
bthreshold THRESHOLD VSS v={offset} + (v(T6) > 0.6 ? -{down} : {up}) * (32 * (v(T5) > 0.6) + 16 * (v(T4) > 0.6)
+ + 8 * (v(T3) > 0.6) + 4 * (v(T2) > 0.6) + 2 * (v(T1) > 0.6) + (v(T0) > 0.6))
+ + {gap} * ((v(T6) > 0.6 ? -1 : 1) * (32 * (v(T5) > 0.6) + 16 * (v(T4) > 0.6)
+ + 8 * (v(T3) > 0.6) + 4 * (v(T2) > 0.6) + 2 * (v(T1) > 0.6) + (v(T0) > 0.6)) > {gap_code} - 0.5)
.ends

* stuck=1 holds D and E low
.subckt sampler_pair INP INN DCK ECK TD[6] TD[5] TD[4] TD[3] TD[2] TD[1] TD[0]
+ TE[6] TE[5] TE[4] TE[3] TE[2] TE[1] TE[0]
+ D DB E EB VDD VSS data_delay=40p edge_delay=80p output_delay=60p stuck=0
+ data_offset=0 data_up=3m data_down=3m data_gap=0 data_gap_code=0
+ edge_offset=0 edge_up=3m edge_down=3m edge_gap=0 edge_gap_code=0
xdata_trim TD[6] TD[5] TD[4] TD[3] TD[2] TD[1] TD[0] data_threshold VSS standin_trim
+ offset={data_offset} up={data_up} down={data_down} gap={data_gap} gap_code={data_gap_code}
xedge_trim TE[6] TE[5] TE[4] TE[3] TE[2] TE[1] TE[0] edge_threshold VSS standin_trim
+ offset={edge_offset} up={edge_up} down={edge_down} gap={edge_gap} gap_code={edge_gap_code}
bdata_diff data_diff VSS v=v(INP) - v(INN) - v(data_threshold)
bedge_diff edge_diff VSS v=v(INP) - v(INN) - v(edge_threshold)
xdata data_diff DCK D DB VSS standin_half delay={data_delay} output_delay={output_delay} stuck={stuck}
xedge edge_diff ECK E EB VSS standin_half delay={edge_delay} output_delay={output_delay} stuck={stuck}
cinp INP VSS 20f
cinn INN VSS 20f
.ends
