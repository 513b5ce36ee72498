* sampler_pair stand-in with known apertures for testing the bench searches
* Ideal delay lines on the clocks and master-slave track-and-holds put the sampling instant
* exactly the delay after the clock pin crosses 0.6 V. stuck=1 holds both outputs low.
.model standin_switch sw vt=0.6 vh=0.001 ron=1 roff=1e12

.subckt standin_half IN CK Q QB VSS delay=40p stuck=0
tline CK VSS late VSS z0=1k td={delay}
rline late VSS 1k
blate_n late_n VSS v=1.2 - v(late)
smaster IN master late_n VSS standin_switch
cmaster master VSS 10f
bmaster master_copy VSS v=v(master)
sslave master_copy slave late VSS standin_switch
cslave slave VSS 10f
bq Q VSS v={stuck} > 0 ? 0 : 0.6 + 0.6 * tanh(v(slave) * 2000)
bqb QB VSS v={stuck} > 0 ? 1.2 : 0.6 - 0.6 * tanh(v(slave) * 2000)
.ends

.subckt sampler_pair INP INN DCK ECK TD[5] TD[4] TD[3] TD[2] TD[1] TD[0] TE[5] TE[4] TE[3] TE[2] TE[1] TE[0]
+ D DB E EB VDD VSS data_delay=40p edge_delay=80p stuck=0
bdiff diff VSS v=v(INP) - v(INN)
xdata diff DCK D DB VSS standin_half delay={data_delay} stuck={stuck}
xedge diff ECK E EB VSS standin_half delay={edge_delay} stuck={stuck}
cinp INP VSS 20f
cinn INN VSS 20f
.ends
