tclsh bench/lane.tcl
