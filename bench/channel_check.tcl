#!/usr/bin/env tclsh
# Channel ladder in ngspice against the scikit-rf network of the same values
# Usage: tclsh bench/channel_check.tcl ?run_folder?

set root [file dirname [file dirname [file normalize [info script]]]]
set deck [file join $root bench channel_check.sp]
set python [file join $root .venv bin python]
source [file join $root bench cpu_time.tcl]

# Agreement limits, in percent of the pulse peak and in dB
set max_peak_error_pct 3.0
set max_rms_error_pct 3.0
set max_loss_difference_db 0.05
set min_loss_db 5.0

proc fail {message} {
    puts stderr "channel_check: $message"
    exit 1
}

if {[llength $argv] > 1} {
    fail "usage: tclsh channel_check.tcl ?run_folder?"
}
set run [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $root build work model channel_check]}]
file mkdir $run
foreach needed [list $deck $python] {
    if {![file exists $needed]} {
        fail "missing $needed"
    }
}

# Ladder in ngspice
foreach old {channel_tran.txt channel_ac.txt} {
    file delete -force [file join $run $old]
}
cd $run
if {[catch {exec ngspice -b $deck > [file join $run ngspice.log] 2>@1} error]} {
    fail "ngspice failed: $error (see [file join $run ngspice.log])"
}
set log [read [set channel [open [file join $run ngspice.log]]]]
close $channel
if {[regexp -nocase -line {^.*(error|warning: can't|failed).*$} $log line]} {
    fail "ngspice reported: $line"
}
foreach output {channel_tran.txt channel_ac.txt} {
    if {![file exists [file join $run $output]]} {
        fail "ngspice wrote no $output"
    }
}

# Network comparison
set env(PYTHONPATH) [file join $root model]
if {[catch {exec $python -m kudra.channel check --tran channel_tran.txt --ac channel_ac.txt 2>@1} output]} {
    fail "comparison failed: $output"
}
foreach name {pulse_peak_error_pct pulse_rms_error_pct channel_loss_db spice_loss_db pulse_peak_mv} {
    if {![regexp -line "^$name = (\[-+0-9.eE\]+)\$" $output -> value] || ![string is double -strict $value]} {
        fail "no $name in: $output"
    }
    set figure($name) $value
}
foreach name {pulse_peak_error_pct pulse_rms_error_pct channel_loss_db spice_loss_db} {
    puts "$name = $figure($name)"
}
puts [cpu_seconds_line]

set problems {}
if {$figure(pulse_peak_error_pct) > $max_peak_error_pct} {
    lappend problems "pulse peaks differ by $figure(pulse_peak_error_pct) %"
}
if {$figure(pulse_rms_error_pct) > $max_rms_error_pct} {
    lappend problems "pulses differ by $figure(pulse_rms_error_pct) % rms"
}
if {abs($figure(channel_loss_db) - $figure(spice_loss_db)) > $max_loss_difference_db} {
    lappend problems "loss at 1 GHz is $figure(spice_loss_db) dB in ngspice, $figure(channel_loss_db) dB in the network"
}
if {$figure(channel_loss_db) < $min_loss_db} {
    lappend problems "loss at 1 GHz is $figure(channel_loss_db) dB, under $min_loss_db dB"
}
if {[llength $problems]} {
    fail [join $problems "; "]
}
exit 0
