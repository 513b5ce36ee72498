#!/usr/bin/env tclsh
# model bench: blocks at the corner, then the statistical eye

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench/spice_run.tcl]
source [file join $root bench/blocks.tcl]

set dir [signoff_dir]
set header [env_file SIGNOFF_HEADER]
set netlist [env_file SIGNOFF_NETLIST]
set corner [env_value SIGNOFF_CORNER]
set python [python_exe]
cd $dir
set started [clock milliseconds]

set blocks [run_blocks $dir $header $netlist $corner]
dict for {name value} $blocks {
    puts "$name = $value"
}
puts "model_seconds = [expr {([clock milliseconds] - $started) / 1000.0}]"
