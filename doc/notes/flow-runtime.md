# Flow run time far over the aim

A clean run of `tclsh flow/run.tcl` on two cores took 3138 s, against the aim of well under 10 minutes. The design has 11,093 instances after synthesis and 12,357 cells at global routing (165,698 um2, 52 % of the core with CORE_UTILIZATION = 45).

| Step | Wall time |
|---|---|
| Synthesis (Yosys with slang) | 42 s |
| Floorplan and placement | 43 s |
| Clock tree and repair after it | 59 s |
| Global routing with its repair | 1308 s |
| Detailed routing | 1615 s |
| Fill, final report and extraction | 27 s |
| Timing at the slow and fast corners | 20 s |

Two steps take the time. The repair after global routing runs until its pass limit, because setup on the register bus inputs and on the gearbox words cannot reach the flow's target in the two-corner session (flow-word-setup.md, flow-bus-setup.md). The detailed router needs 7.7 minutes for its first pass, which leaves about 4,600 violations, and 10 passes in all on two threads, counting the passes after antenna repair. Neither is fixed yet. Closing setup should shorten the first, and the router's start is worth a look at the track and pin access set-up.
