#!/usr/bin/env tclsh
# model bench: blocks at the corner, the product logic on the model, then the statistical eye

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench/spice_run.tcl]
source [file join $root bench/blocks.tcl]

set tracking_ppm 200
set sensitivity_resolution_mvppd 1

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

set tracking [tracking_spread $dir cdr_table.txt $tracking_ppm $offset]
# A failed sensitivity search still shows the margin that made it fail
if {[catch {statistical_eye $python $dir $blocks cdr_table.txt [trims_of $startup] [dict get $tracking spread] \
        eye.log $offset {stat_eye.png bathtub.png} "$corner, model on schematic blocks and the extracted sampler pair" \
        $sensitivity_resolution_mvppd} text]} {
    if {[file exists eye.log]} {
        puts [string trimright [read_text eye.log]]
    }
    error $text
}

puts [string trimright $text]
puts "tracking_ppm = [expr {min(abs([dict get $tracking tracked_ppm+]), abs([dict get $tracking tracked_ppm-]))}]"
foreach name {dither_codes_pp+ lag_codes+ dither_codes_pp- lag_codes-} {
    puts "[string map {+ _plus - _minus} $name] = [dict get $tracking $name]"
}
foreach name {d0 e0 d1 e1} untrimmed [dict get $sampler offset] lsb [dict get $sampler lsb] {
    puts "offset_${name}_mv = $untrimmed"
    puts "lsb_${name}_mv = $lsb"
}
dict for {name value} $blocks {
    puts "$name = $value"
}
puts "model_seconds = [expr {([clock milliseconds] - $started) / 1000.0}]"
