#!/usr/bin/env tclsh
# Kudra logic from RTL to a routed design through the kit's OpenROAD flow, timed at the slow and fast corners
# Usage: tclsh flow/run.tcl | tclsh flow/run.tcl figures REPORT_DIR

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build flow]
source [file join $root bench cpu_time.tcl]
set cores 3
if {[info exists ::env(KUDRA_FLOW_JOBS)]} {
    if {![string is integer -strict $::env(KUDRA_FLOW_JOBS)] || $::env(KUDRA_FLOW_JOBS) < 1} {
        puts stderr "flow: KUDRA_FLOW_JOBS must be a positive whole number, not '$::env(KUDRA_FLOW_JOBS)'"
        exit 1
    }
    set cores $::env(KUDRA_FLOW_JOBS)
}

set figure_names {
    core_period_ns word_period_ns derate_percent setup_slack_slow_ns hold_slack_slow_ns
    setup_slack_fast_ns hold_slack_fast_ns route_violations antenna_violations
    synth_cells synth_flip_flops
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Tcl reads NaN and Inf as doubles, and a worst slack of NaN would compare as passing
proc number {text what} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        error "$what is not a finite number: '$text'"
    }
    return $text
}

# Reading the reports

# Worst slack over the groups of report_check_types -format slack_only, each of
# the named groups present
proc worst_slack {path groups} {
    set worst ""
    set found {}
    set in_table 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[regexp {^Group\s+Slack$} $line]} {
            set in_table 1
            continue
        }
        if {!$in_table || [regexp {^-+$} $line]} continue
        if {$line eq ""} {
            set in_table 0
            continue
        }
        # group names may hold a space ("path delay" for a set_max_delay)
        if {![regexp {^(\S+(?: \S+)*)\s{2,}(\S+)$} $line -> group slack]} {
            error "unparsed line in $path: '$line'"
        }
        number $slack "slack of group $group in $path"
        lappend found $group
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {![llength $found]} {
        error "no slack in $path"
    }
    foreach group $groups {
        if {$group ni $found} {
            error "no group $group in $path"
        }
    }
    return $worst
}

# The clock periods as the timing session printed them, one "clock NAME period VALUE" a line
proc clock_periods {path} {
    set periods {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^clock\s+(\S+)\s+period\s+(\S+)$} $line -> name period]} {
            error "unparsed line in $path: '$line'"
        }
        if {[number $period "period of $name in $path"] <= 0} {
            error "period of $name in $path is not positive: $period"
        }
        dict set periods $name [format %.4g $period]
    }
    return $periods
}

proc clock_period {periods path clock} {
    if {![dict exists $periods $clock]} {
        error "no period of $clock in $path"
    }
    return [dict get $periods $clock]
}

# Smallest early or late derate on cells and nets, from the SDC that the session wrote,
# negative for a derate the wrong way. write_sdc leaves out -cell_delay and -net_delay
# where both are equal.
proc derate_percent {path} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {![regexp {^set_timing_derate\s} $line]} continue
        set factor [number [lindex $line end] "derate factor in $path"]
        set sides {}
        set kinds {}
        foreach side {early late} {
            if {"-$side" in $line} {
                lappend sides $side
            }
        }
        foreach kind {cell net} {
            if {"-${kind}_delay" in $line} {
                lappend kinds $kind
            }
        }
        if {[llength $sides] != 1 || "-cell_check" in $line} {
            error "unparsed derate in $path: '$line'"
        }
        if {![llength $kinds]} {
            set kinds {cell net}
        }
        set percent [expr {($sides eq "early" ? 1.0 - $factor : $factor - 1.0) * 100.0}]
        foreach kind $kinds {
            set key $sides,$kind
            if {![dict exists $found $key] || $percent < [dict get $found $key]} {
                dict set found $key $percent
            }
        }
    }
    foreach key {early,cell early,net late,cell late,net} {
        if {![dict exists $found $key]} {
            error "no $key derate in $path"
        }
    }
    return [format %.4g [tcl::mathfunc::min {*}[dict values $found]]]
}

# Detailed-route violations: the router's own DRC report, one "violation type" per marker
proc route_violations {path} {
    set count 0
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*violation type:} $line]} {
            incr count
        }
    }
    return $count
}

# check_antennas in the session's log: "Found N net violations." and "Found N pin violations."
proc antenna_violations {path} {
    set text [read_text $path]
    set total 0
    foreach kind {net pin} {
        if {![regexp "Found (\\S+) $kind violations" $text -> count]} {
            error "no $kind violation count in $path"
        }
        if {![string is integer -strict $count]} {
            error "$kind violation count in $path is not a number: '$count'"
        }
        incr total $count
    }
    return $total
}

# Cells and flip-flops of the netlist in Yosys's statistics, one cell type a line
# below the total. The flip-flops are the kit's D and scan flip-flops (sg13g2_df*, sg13g2_sdf*).
proc synth_counts {path} {
    set total ""
    set counted 0
    set flip_flops 0
    set in_cells 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[regexp {^(\d+)\s+\S+\s+cells$} $line -> count]} {
            if {$total ne ""} {
                error "more than one cell total in $path"
            }
            set total $count
            set in_cells 1
            continue
        }
        if {!$in_cells} continue
        if {$line eq ""} {
            set in_cells 0
            continue
        }
        if {![regexp {^(\d+)\s+(\S+)\s+(sg13g2_\w+)$} $line -> count area cell] || ![string is double -strict $area]} {
            error "unparsed line in $path: '$line'"
        }
        incr counted $count
        if {[regexp {^sg13g2_s?df} $cell]} {
            incr flip_flops $count
        }
    }
    if {$total eq ""} {
        error "no cell count in $path"
    }
    if {$counted != $total} {
        error "cell types in $path add up to $counted, not $total"
    }
    return [list $total $flip_flops]
}

# Figures from the reports of one run, all in one folder
proc figures {directory} {
    set clocks [file join $directory clocks.txt]
    set periods [clock_periods $clocks]
    set result [dict create \
        core_period_ns [clock_period $periods $clocks clk_core] \
        word_period_ns [clock_period $periods $clocks CLK200] \
        derate_percent [derate_percent [file join $directory timing_slow.sdc]]]
    set groups [dict keys $periods]
    foreach corner {slow fast} {
        dict set result setup_slack_${corner}_ns [worst_slack [file join $directory setup_$corner.txt] $groups]
        dict set result hold_slack_${corner}_ns [worst_slack [file join $directory hold_$corner.txt] $groups]
    }
    dict set result route_violations [route_violations [file join $directory route_drc.rpt]]
    dict set result antenna_violations [antenna_violations [file join $directory timing_slow.log]]
    lassign [synth_counts [file join $directory synth_stat.txt]] cells flip_flops
    dict set result synth_cells $cells
    dict set result synth_flip_flops $flip_flops
    return $result
}

proc print_figures {result} {
    foreach name $::figure_names {
        puts "$name = [dict get $result $name]"
    }
}

# Hooks for the flow's steps

proc write_hooks {directory} {
    write_text [file join $directory empty.sdc] ""

    # The tree builder skips a clock net that a buffer drives, so the root is a delay cell.
    # Its delay holds the core clock back behind CLK200, which gives the logic behind the
    # gearbox's words more of their half core period.
    write_text [file join $directory core_clock_root.tcl] {
# Root of the core clock, between the divider and every register it clocks
set divider [get_pins {cdr.gearbox.clk_core$_DFF_PN0_/Q}]
if {[llength $divider] != 1} {
    error "no divider register for the core clock"
}
set sinks {}
foreach pin [get_pins -of_objects [get_nets -of_objects $divider]] {
    if {[get_property $pin is_register_clock]} {
        lappend sinks $pin
    }
}
if {![llength $sinks]} {
    error "the divider clocks no register"
}
set buffer [insert_buffer -buffer_cell sg13g2_dlygate4sd3_1 -net [get_nets -of_objects $divider] -load_pins $sinks -buffer_name clk_core_root -net_name clk_core_tree]

# insert_buffer numbers the name, and the SDC needs it exactly
[sta::sta_to_db_inst $buffer] rename clk_core_root
source $::env(LOGIC_SDC)
}

    write_text [file join $directory make_tracks.tcl] {
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
}

    # Metal2 also carries the pin vias, and it held nearly every short and spacing
    # violation of the detailed router, so the global router gets less of it.
    write_text [file join $directory fastroute.tcl] {
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.85
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}

    # Diodes for nets near the antenna limit after global routing, so that the
    # detailed router leaves no violation for a repair and a second route after it.
    write_text [file join $directory antenna_margin.tcl] {
repair_antennas -iterations 5 -ratio_margin 20
check_placement -verbose
}

    # Port budgets follow the tree, so timing is repaired after the SDC is read again.
    write_text [file join $directory post_cts.tcl] {
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
}

    # One corner per session: the RC is extracted afresh and scaled for the corner.
    write_text [file join $directory timing.tcl] {
read_db $::env(TIMING_ODB)
foreach library $::env(TIMING_LIBERTY) {
    read_liberty $library
}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
adjust_rc -res_factor $::env(TIMING_RC_FACTOR) -cc_factor $::env(TIMING_RC_FACTOR) -gndc_factor $::env(TIMING_RC_FACTOR)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
source $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

set reports $::env(TIMING_REPORTS)
set corner $::env(TIMING_CORNER)
report_check_types -max_delay -recovery -format slack_only -digits 3 > $reports/setup_$corner.txt
report_check_types -min_delay -removal -format slack_only -digits 3 > $reports/hold_$corner.txt
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} > $reports/setup_paths_$corner.txt
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} > $reports/hold_paths_$corner.txt

if {$corner eq "slow"} {
    write_sdc $reports/timing_slow.sdc
    set channel [open $reports/clocks.txt w]
    foreach clock [all_clocks] {
        puts $channel "clock [get_name $clock] period [get_property $clock period]"
    }
    close $channel
    check_antennas -report_file $reports/antenna_nets.txt
}
}
}

# Running the flow

# A failed step names the first error in its log and, for make, the target it stopped on
proc run_logged {log args} {
    if {![catch {exec {*}$args >& $log}]} return
    set cause ""
    set target ""
    if {[file isfile $log]} {
        foreach line [split [read_text $log] \n] {
            if {$cause eq "" && [regexp {^(?:\[ERROR [^\]]+\]|Error:|ERROR:).*} $line cause]} continue
            if {$target eq "" && [regexp {\*\*\* \[(?:[^\]:]+:\d+: )?([^\]]+)\] Error} $line -> target]} continue
        }
    }
    set message "[lindex $args 0] failed"
    if {$target ne ""} {
        append message " at [file tail $target]"
    }
    if {$cause ne ""} {
        append message ": $cause"
    }
    error "$message (see $log)"
}

proc run_flow {} {
    global root build cores
    if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not point at the OpenROAD flow"
    }
    if {![llength [glob -nocomplain -directory [file join $root rtl] *.sv]]} {
        error "no RTL in [file join $root rtl]"
    }
    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
    set hooks [file join $build hooks]
    set reports [file join $build timing]
    set results [file join $build results ihp-sg13g2 kudra_logic base]
    set logs [file join $build logs ihp-sg13g2 kudra_logic base]

    foreach folder {logs objects reports results timing hooks} {
        file delete -force [file join $build $folder]
    }
    write_hooks $hooks
    file mkdir $reports

    set started [clock seconds]
    run_logged [file join $build flow.log] make -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$build FLOW_BUILD=$build \
        NUM_CORES=$cores [file join $logs 6_report.log]
    set odb [file join $results 6_final.odb]
    if {![file isfile $odb]} {
        error "the flow wrote no $odb"
    }
    foreach {report copy} {5_route_drc.rpt route_drc.rpt synth_stat.txt synth_stat.txt} {
        set path [file join $build reports ihp-sg13g2 kudra_logic base $report]
        if {![file isfile $path]} {
            error "the flow wrote no $path"
        }
        file copy -force $path [file join $reports $copy]
    }
    set flow_seconds [expr {[clock seconds] - $started}]

    set ::env(TIMING_ODB) $odb
    set ::env(TIMING_RCX_RULES) [file join $platform rcx_patterns.rules]
    set ::env(TIMING_SDC) [file join $root flow constraint.sdc]
    set ::env(TIMING_REPORTS) $reports
    foreach {corner liberty factor} {
        slow sg13g2_stdcell_slow_1p08V_125C.lib 1.11
        fast sg13g2_stdcell_fast_1p32V_m40C.lib 0.89
    } {
        set ::env(TIMING_CORNER) $corner
        set ::env(TIMING_LIBERTY) [file join $platform lib $liberty]
        set ::env(TIMING_RC_FACTOR) $factor
        set ::env(TIMING_SPEF) [file join $reports $corner.spef]
        run_logged [file join $reports timing_$corner.log] \
            openroad -no_init -exit -threads $cores [file join $hooks timing.tcl]
    }
    puts "flow: OpenROAD flow $flow_seconds s, whole run [expr {[clock seconds] - $started}] s"
    return $reports
}

if {[lindex $argv 0] eq "figures" && [llength $argv] == 2} {
    if {[catch {print_figures [figures [lindex $argv 1]]} message]} {
        fail $message
    }
} elseif {[llength $argv] == 0} {
    if {[catch {print_figures [figures [run_flow]]; puts [cpu_seconds_line]} message]} {
        fail $message
    }
} else {
    puts stderr "usage: tclsh flow/run.tcl ?figures REPORT_DIR?"
    exit 2
}
