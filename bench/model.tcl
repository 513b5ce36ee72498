#!/usr/bin/env tclsh
# model bench: blocks at the corner, the product logic on the model, then the statistical eye

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench/spice_run.tcl]
source [file join $root bench/blocks.tcl]

with_cpu_line {
    set dir [signoff_dir]
    set header [env_file SIGNOFF_HEADER]
    set netlist [env_file SIGNOFF_NETLIST]
    set corner [env_value SIGNOFF_CORNER]
    set python [python_exe]
    cd $dir
    set started [clock milliseconds]

    set blocks [run_blocks $dir $header $netlist $corner]
    set sampler [write_table $python $dir $blocks $corner cdr_table.txt]

    # Calibration at the default offset, then again if the model centres the data instant at another
    lassign [chosen_startup $python $dir $blocks cdr_table.txt] startup offset

    lassign [model_figures $python $dir $blocks cdr_table.txt $startup $offset \
        "$corner, model on schematic blocks and the extracted sampler pair"] tracking text
    puts [string trimright $text]
    print_tracking $tracking
    foreach name {d0 e0 d1 e1} untrimmed [dict get $sampler offset] lsb [dict get $sampler lsb] {
        puts "offset_${name}_mv = $untrimmed"
        puts "lsb_${name}_mv = $lsb"
    }
    dict for {name value} $blocks {
        puts "$name = $value"
    }
    puts "model_seconds = [expr {([clock milliseconds] - $started) / 1000.0}]"
    puts [cpu_seconds_line]
}
