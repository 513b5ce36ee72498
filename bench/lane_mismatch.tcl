#!/usr/bin/env tclsh
# Lane with mismatch: fixed samples at tt, each deck finding its own trims before the PRBS

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench/blocks.tcl]

set corner tt_1v20_27c
set process tt
set vdd 1.2
set temp 27
set seeds {1 2}
set cells {rx_term ctle bias clk_receiver pi sampler_pair retimer demux5 div5}

# Models as signoff writes them at the corner, the mismatch sections with a fixed seed when one is given
proc write_header {path seed} {
    global kit process vdd temp root
    set end [expr {$seed eq "" ? "" : "_mismatch"}]
    set handle [open $path w]
    foreach {file section} [list MOSlv mos_$process$end MOShv mos_$process$end RES res_typ$end CAP cap_typ$end \
            HBT hbt_typ$end DIO dio_$process] {
        puts $handle ".lib $kit/models/corner$file.lib $section"
    }
    puts $handle ".include $kit/models/sg13g2_bondpad.lib"
    puts $handle ".option seed=[expr {$seed eq "" ? 1 : $seed}]"
    puts $handle ".temp $temp"
    puts $handle ".param vdd=$vdd"

    # the [spice] includes of signoff/kudra.toml
    puts $handle ".include \"[file join $::env(PDK_ROOT) ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]\""
    puts $handle ".include \"[file join $root bench/control_bit.sp]\""
    close $handle
    return [file normalize $path]
}

# kit, run folder, start-up file and netlist
if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 1
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2/libs.tech/ngspice]
set dir [file join $root build/lane_mismatch]
file delete -force $dir
file mkdir [file join $dir spice]
set python [python_exe]

set handle [open [file join $dir spice/.spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
foreach path [lsort [glob [file join $kit osdi *.osdi]]] {
    puts $handle "osdi $path"
}
close $handle
set env(SPICE_USERINIT_DIR) [file join $dir spice]
set env(PDK) ihp-sg13g2

# The drawn pair is simulated as extracted, as in the lane bench.
if {[catch {write_cells_netlist [file join $dir cells.spice] $cells} netlist]} {
    puts stderr $netlist
    exit 1
}

set header [write_header [file join $dir header.sp] ""]
foreach seed $seeds {
    file mkdir [file join $dir sample$seed]
    set sample_header($seed) [write_header [file join $dir sample$seed header.sp] $seed]
}
cd $dir

# Codes from the product start-up on the model at the corner, as in the lane bench. The model's
# trims are not used: each sample finds its own in its deck.
set started [clock milliseconds]
set blocks [run_blocks $dir $header $netlist $corner]
set aperture [dict get $blocks aperture_ps]
write_table $python $dir $blocks $corner cdr_table.txt
lassign [chosen_startup $python $dir $blocks cdr_table.txt] startup offset
foreach name {data_code edge_code pid_pol pid_wt} {
    set code($name) [dict get $startup $name]
}

# edge code step, two codes either side of the lock
set states [bracket_states $dir $code(edge_code)]
set prepared [expr {([clock milliseconds] - $started) / 1000.0}]

# one ngspice run a sample, side by side
set jobs {}
foreach seed $seeds {
    set folder [file join $dir sample$seed]
    cd $folder
    exec_logged stimulus.log $python -m kudra.lane_deck --out lane_sources.sp --calibrate \
        --pid-pol $code(pid_pol) --pid-wt $code(pid_wt) --edge-states [join $states ,] --bits lane_bits.txt
    compose_deck lane.sp "kudra lane at $corner, mismatch seed $seed" $sample_header($seed) $netlist \
        [list [file join $root bench/lane_body.sp] lane_sources.sp] \
        [list [file join $root spice/kudra_afe.sp] [file join $root spice/kudra_clocks.sp] [file join $root spice/channel.sp]]
    lappend jobs [list $folder lane.log [list ngspice -b lane.sp]]
    cd $dir
}
set launched [clock seconds]
set status [run_parallel_status $jobs [parallel_limit]]

# reports
set failed 0
set errors_total 0
foreach seed $seeds {
    set folder [file join $dir sample$seed]
    cd $folder
    set seconds [expr {[file mtime lane.log] - $launched}]
    puts "sample $seed (.option seed=$seed, mos_tt_mismatch, extracted sampler pair)"
    if {[catch {
        check_ngspice_log lane.sp lane.log
        if {[dict get $status [file join $folder lane.log]] ne "ok"} {
            error "ngspice lane.sp failed: [dict get $status [file join $folder lane.log]] (see $folder/lane.log)"
        }
        need_file lane_waves.txt
        exec_logged report.log $python -m kudra.lane_report --calibration-log lane.log \
            --waves lane_waves.txt --bits lane_bits.txt \
            --vdd $vdd --aperture-ps $aperture --pi [file join $dir pi/pi_delays.txt] --data-code $code(data_code) \
            --frontend [file join $dir frontend_ac/frontend_ac.txt] --bracket-states [llength $states] \
            --plot lane_eye.png --title "Transistor lane at $corner, mismatch seed $seed, extracted sampler pair, PRBS7"
    } text]} {
        puts "  FAILED: $text"
        incr failed
    } else {
        foreach line [split [string trim $text] "\n"] {
            puts "  $line"
        }
        incr errors_total [figure $text errors]
    }
    puts "  lane_seconds = $seconds"
    cd $dir
}
puts "data_code = $code(data_code)"
puts "edge_code = $code(edge_code)"
puts "edge_offset = $offset"
puts "blocks_and_startup_seconds = $prepared"

if {$failed > 0} {
    puts "lane mismatch: $failed of [llength $seeds] samples failed"
    exit 1
}
if {$errors_total > 0} {
    puts "lane mismatch: $errors_total bit errors over the samples"
    exit 1
}
puts "lane mismatch: every sample calibrated and ran PRBS7 without error"
