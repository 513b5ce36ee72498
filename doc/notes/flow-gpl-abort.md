# Timing-driven placement aborted in the timer

The first complete run of `flow/run.tcl` stopped in global placement (step 3_3_place_gp). At an overflow of 0.634, while the placer's timing-driven pass was buffering the netlist virtually, OpenROAD aborted with signal 6 on a failed assertion in `sta::RequiredCmp::requiredsSave` (a vector index out of range), and no database was written. The design had 11,093 instances after synthesis, with the slow and fast Liberty corners loaded.

We now set `GPL_TIMING_DRIVEN = 0` in `flow/config.mk`. Placement is then driven by wire length and routability only, and timing is repaired after placement, after the clock tree and after global routing, as before. The step takes about 8 s instead of aborting.
