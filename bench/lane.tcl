#!/usr/bin/env tclsh
# lane bench: blocks at the corner, model and logic for the codes, then the transistor lane

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench/spice_run.tcl]

proc figure {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "no figure $name in the output"
    }
    return $value
}

set dir [signoff_dir]
set header [env_file SIGNOFF_HEADER]
set netlist [env_file SIGNOFF_NETLIST]
set vdd [env_value SIGNOFF_VDD]
set corner [env_value SIGNOFF_CORNER]
set python [python_exe]
cd $dir

# front end response for the model
set deck [compose_deck frontend_ac.sp "front end AC at $corner" $header $netlist \
    [list [file join $root bench/frontend_ac.sp]] [list [file join $root spice/channel.sp]]]
run_ngspice $deck frontend_ac.log
need_file frontend_ac.txt

# clock path delays for every code
exec_logged pi.log tclsh [file join $root bench/pi.tcl] [file join $dir pi] $header $netlist
file copy -force [file join $dir pi pi_delays.txt] pi_delays.txt

# sampler aperture
set deck [compose_deck aperture.sp "sampler aperture at $corner" $header $netlist \
    [list [file join $root bench/sampler_aperture.sp]] {}]
set text [run_ngspice $deck aperture.log]
set aperture [figure $text aperture_ps]

# model: the loop table for the logic
exec_logged model.log $python -m kudra.lane --frontend frontend_ac.txt --pi pi_delays.txt \
    --aperture-ps $aperture --decisions cdr_table.txt
need_file cdr_table.txt

# logic on the model: lock codes
set text [exec_logged logic.log tclsh [file join $root tb/logic.tcl] loop cdr_table.txt [file join $dir logic]]
foreach name {data_code edge_code pid_pol pid_wt pie_pol pie_wt} {
    set code($name) [figure $text $name]
}
if {[figure $text locked] != 1} {
    error "the loop on the model did not lock"
}

# The edge code steps from two below the lock to two above, through the product slew limiter, so
# the transistor edge votes must turn from early to late if the model placed the crossing right.
# Two codes (31 ps) clear the spread of the rising crossings, which reaches about 30 ps at ss.
set below [expr {($code(edge_code) + 62) % 64}]
set above [expr {($code(edge_code) + 2) % 64}]
set text [exec_logged sequence.log tclsh [file join $root tb/logic.tcl] sequence $below $above [file join $dir logic]]
set states {}
foreach {match index pol wt} [regexp -all -inline -line {^state (\d+) pol=([01]+) wt=([01]+)$} $text] {
    lappend states $pol:$wt
}
if {[llength $states] < 2} {
    error "no slew sequence from edge code $below to $above"
}

# transistor lane
exec_logged stimulus.log $python -m kudra.lane_deck --out lane_sources.sp \
    --pid-pol $code(pid_pol) --pid-wt $code(pid_wt) --edge-states [join $states ,] \
    --bits lane_bits.txt
set deck [compose_deck lane.sp "kudra lane at $corner" $header $netlist \
    [list [file join $root bench/lane_body.sp] lane_sources.sp] \
    [list [file join $root spice/kudra_afe.sp] [file join $root spice/kudra_clocks.sp] [file join $root spice/channel.sp] \
        [file join [env_value PDK_ROOT] ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]]]
set started [clock milliseconds]
run_ngspice $deck lane.log
set lane_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
need_file lane_waves.txt

set text [exec_logged report.log $python -m kudra.lane_report --waves lane_waves.txt --bits lane_bits.txt \
    --vdd $vdd --aperture-ps $aperture --pi pi_delays.txt --data-code $code(data_code) \
    --frontend frontend_ac.txt --bracket-states [llength $states] \
    --plot lane_eye.png --title "Transistor lane at $corner, schematic, PRBS7"]
puts $text
puts "data_code = $code(data_code)"
puts "edge_code = $code(edge_code)"

# wall time of the lane deck alone, one ngspice thread
set simulated [exec $python -c "from kudra import lane_deck, stimulus; print(lane_deck.stop_time() / stimulus.UI)"]
puts "lane_sim_seconds = $lane_seconds"
puts "lane_seconds_per_bit = [format %.3f [expr {$lane_seconds / $simulated}]]"
