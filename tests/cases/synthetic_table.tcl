#!/usr/bin/env tclsh
# Writes a noise-free sampler table for the model-loop testbench.
#
# The eye is PRBS7 (x^7 + x^6 + 1 from the all-ones state) with every
# crossing on the bit grid. A sampler at code c in clock cycle m samples at
# 2m + DELAY/64 + c/32 UI (plus 1 UI for D1 and E1), so an edge sampler sits
# on a crossing at code (64 - DELAY)/2 modulo 32, and the data lock code is
# 16 below that. The default DELAY of 15 gives data lock codes 8.5 and 40.5.
# Usage: tclsh synthetic_table.tcl OUTFILE ?DELAY?

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh synthetic_table.tcl OUTFILE ?DELAY?"
    exit 2
}
set delay 15
if {[llength $argv] == 2} {
    set delay [lindex $argv 1]
    if {![string is integer -strict $delay] || $delay < 0 || $delay > 63} {
        puts stderr "DELAY must be an integer from 0 to 63 (1/64 UI)"
        exit 2
    }
}

set state 0x7f
set pattern {}
for {set n 0} {$n < 127} {incr n} {
    lappend pattern [expr {($state >> 6) & 1}]
    set feedback [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
    set state [expr {(($state << 1) | $feedback) & 0x7f}]
}

set out [open [lindex $argv 0] w]
puts $out "# Synthetic noise-free PRBS7 eye, clock delay $delay/64 UI"
puts $out "# <sampler> <code> <127 decisions, one per 1 GHz cycle>"
foreach {sampler half} {D0 0 E0 0 D1 1 E1 1} {
    for {set code 0} {$code < 64} {incr code} {
        set bits ""
        for {set cycle 0} {$cycle < 127} {incr cycle} {
            # sample time in 1/64 UI, exact
            set time [expr {128 * $cycle + 64 * $half + $delay + 2 * $code}]
            append bits [lindex $pattern [expr {($time / 64) % 127}]]
        }
        puts $out "$sampler $code $bits"
    }
}
close $out
