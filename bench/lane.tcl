#!/usr/bin/env tclsh
# lane bench: blocks at the corner, model and logic for the codes, then the transistor lane

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench/spice_run.tcl]
source [file join $root bench/blocks.tcl]

with_cpu_line {
    set dir [signoff_dir]
    set header [env_file SIGNOFF_HEADER]
    set netlist [env_file SIGNOFF_NETLIST]
    set vdd [env_value SIGNOFF_VDD]
    set corner [env_value SIGNOFF_CORNER]
    set python [python_exe]
    cd $dir

    # blocks at the corner and the model's loop table
    set blocks [run_blocks $dir $header $netlist $corner]
    set aperture [dict get $blocks aperture_ps]
    write_table $python $dir $blocks $corner cdr_table.txt

    # Product start-up on the model finds the trims and codes, at the edge offset the model chooses.
    # The model's rows come from the same block simulations, before the transistor deck.
    lassign [chosen_startup $python $dir $blocks cdr_table.txt] startup offset
    lassign [model_figures $python $dir $blocks cdr_table.txt $startup $offset \
        "$corner, model on schematic blocks and the extracted sampler pair"] tracking eye
    foreach name {data_code edge_code pid_pol pid_wt pie_pol pie_wt} {
        set code($name) [dict get $startup $name]
    }

    # The edge code steps across the lock, so the transistor edge votes must turn from early to late
    # if the model placed the crossing right.
    set states [bracket_states $dir $code(edge_code)]

    # transistor lane
    exec_logged stimulus.log $python -m kudra.lane_deck --out lane_sources.sp \
        --pid-pol $code(pid_pol) --pid-wt $code(pid_wt) --edge-states [join $states ,] \
        --trims {*}[trims_of $startup] --bits lane_bits.txt
    set deck [compose_deck lane.sp "kudra lane at $corner" $header $netlist \
        [list [file join $root bench/lane_body.sp] lane_sources.sp] \
        [list [file join $root spice/kudra_afe.sp] [file join $root spice/kudra_clocks.sp] [file join $root spice/channel.sp]]]
    set started [clock milliseconds]
    run_ngspice $deck lane.log
    set lane_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    need_file lane_waves.txt

    set text [exec_logged report.log $python -m kudra.lane_report --waves lane_waves.txt --bits lane_bits.txt \
        --vdd $vdd --aperture-ps $aperture --pi pi/pi_delays.txt --data-code $code(data_code) \
        --frontend frontend_ac/frontend_ac.txt --bracket-states [llength $states] \
        --plot lane_eye.png --title "Transistor lane at $corner, schematic with the extracted sampler pair, PRBS7"]
    puts $text
    puts "data_code = $code(data_code)"
    puts "edge_code = $code(edge_code)"
    puts [string trimright $eye]
    print_tracking $tracking

    # wall time of the lane deck alone, one ngspice thread
    set simulated [exec $python -c "from kudra import lane_deck, stimulus; print(lane_deck.stop_time() / stimulus.UI)"]
    puts "lane_sim_seconds = $lane_seconds"
    puts "lane_seconds_per_bit = [format %.3f [expr {$lane_seconds / $simulated}]]"
    puts "blocks_seconds = [dict get $blocks blocks_seconds]"
    puts [cpu_seconds_line]
}
