* sampler_pair stand-in with known apertures, thresholds and trim steps
.model standin_switch sw vt=0.6 vh=0.001 ron=1 roff=1e12

* One sampler samples delay after CK rises through 0.6 V, and its outputs follow output_delay
* later. Both delays come from a ramp that rises 1 V a nanosecond while CK is high. ngspice's
* lossless line (tline) reads freed memory in every transient after the first, so it is not used.
* The ramp's gate opens smoothly over about 0.5 V of CK. A sharp gate moved the sampling instant
* by up to 3 ps with where the 5 ps time steps fell, and a gate clamped at its ends stalled the
* time step of the retimer deck. A falling output comes fall_extra later than a rising one.
.subckt standin_half IN CK Q QB VSS delay=40p output_delay=60p fall_extra=0 stuck=0
bgate gate VSS v=0.5 + 0.5 * tanh((v(CK) - 0.6) * 8)
bramp VSS ramp i=1m * v(gate) - 0.1 * v(ramp) * (1 - v(gate))
cramp ramp VSS 1p
blate late VSS v=0.6 + 0.6 * tanh((v(ramp) - {delay} * 1e9) * 100)
blate_n late_n VSS v=1.2 - v(late)
smaster IN master late_n VSS standin_switch
cmaster master VSS 10f
bmaster master_copy VSS v=v(master)
sslave master_copy slave late VSS standin_switch
cslave slave VSS 10f
bdecision decision VSS v={stuck} > 0 ? 0 : 0.6 + 0.6 * tanh(v(slave) * 2000)
bshow show VSS v=0.6 + 0.6 * tanh((v(ramp) - ({delay} + {output_delay} + (v(decision) > 0.6 ? 0 : {fall_extra})) * 1e9) * 100)
sshow decision held show VSS standin_switch
cheld held VSS 10f
bq Q VSS v=v(held)
bqb QB VSS v=1.2 - v(held)
.ends

* threshold = offset + code x up for positive codes, offset + code x down for negative ones,
* plus gap from code gap_code upwards (a step widened by gap below that code)
.subckt standin_trim T6 T5 T4 T3 T2 T1 T0 THRESHOLD VSS offset=0 up=3m down=3m gap=0 gap_code=0
bthreshold THRESHOLD VSS v={offset} + (v(T6) > 0.6 ? -{down} : {up}) * (32 * (v(T5) > 0.6) + 16 * (v(T4) > 0.6)
+ + 8 * (v(T3) > 0.6) + 4 * (v(T2) > 0.6) + 2 * (v(T1) > 0.6) + (v(T0) > 0.6))
+ + {gap} * ((v(T6) > 0.6 ? -1 : 1) * (32 * (v(T5) > 0.6) + 16 * (v(T4) > 0.6)
+ + 8 * (v(T3) > 0.6) + 4 * (v(T2) > 0.6) + 2 * (v(T1) > 0.6) + (v(T0) > 0.6)) > {gap_code} - 0.5)
.ends

* stuck=1 holds D and E low. In a transient, data_hysteresis moves the data threshold by half
* its value towards the last decision, so a change needs that much more input. It is off in
* the operating point, where it would close a loop through D.
.subckt sampler_pair INP INN DCK ECK TD[6] TD[5] TD[4] TD[3] TD[2] TD[1] TD[0]
+ TE[6] TE[5] TE[4] TE[3] TE[2] TE[1] TE[0]
+ D DB E EB VDD VSS data_delay=40p edge_delay=80p output_delay=60p data_fall_extra=0 stuck=0
+ data_offset=0 data_up=3m data_down=3m data_gap=0 data_gap_code=0
+ edge_offset=0 edge_up=3m edge_down=3m edge_gap=0 edge_gap_code=0 data_hysteresis=0
xdata_trim TD[6] TD[5] TD[4] TD[3] TD[2] TD[1] TD[0] data_threshold VSS standin_trim
+ offset={data_offset} up={data_up} down={data_down} gap={data_gap} gap_code={data_gap_code}
xedge_trim TE[6] TE[5] TE[4] TE[3] TE[2] TE[1] TE[0] edge_threshold VSS standin_trim
+ offset={edge_offset} up={edge_up} down={edge_down} gap={edge_gap} gap_code={edge_gap_code}
bdata_diff data_diff VSS v=v(INP) - v(INN) - v(data_threshold)
+ + (time > 0 ? {data_hysteresis} * (v(D) > 0.6 ? 0.5 : -0.5) : 0)
bedge_diff edge_diff VSS v=v(INP) - v(INN) - v(edge_threshold)
xdata data_diff DCK D DB VSS standin_half delay={data_delay} output_delay={output_delay}
+ fall_extra={data_fall_extra} stuck={stuck}
xedge edge_diff ECK E EB VSS standin_half delay={edge_delay} output_delay={output_delay} stuck={stuck}
cinp INP VSS 20f
cinn INN VSS 20f
.ends
