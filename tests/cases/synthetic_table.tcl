#!/usr/bin/env tclsh
# Writes a noise-free version-2 loop table with a known lock code and known offsets.
#
# The eye is PRBS7 (x^7 + x^6 + 1 from the all-ones state) of +-LEVEL mV with
# linear crossings RAMP UI wide, centred on the bit grid. A sampler at code c
# in clock cycle m samples at 2m + DELAY/64 + c/32 UI (plus 1 UI for D1 and
# E1), so an edge sampler sits on a crossing at code (64 - DELAY)/2 modulo 32,
# and the data lock code is 16 below that. The default DELAY of 15 gives data
# lock codes 8.5 and 40.5. The 1010 rows start the alternating pattern with a 1.
# Usage: tclsh synthetic_table.tcl OUTFILE ?-delay N? ?-level MV? ?-ramp UI?
#        ?-lsb {D0 E0 D1 E1}? ?-offset {D0 E0 D1 E1}? ?-leak RATIO? ?-noise MV? ?-corner NAME?

proc fail {message} {
    puts stderr "synthetic_table: $message"
    exit 2
}

if {[llength $argv] < 1 || [llength $argv] % 2 != 1} {
    fail "usage: tclsh synthetic_table.tcl OUTFILE ?-delay N? ?-level MV? ?-ramp UI? ?-lsb LIST? ?-offset LIST? ?-leak RATIO? ?-noise MV? ?-corner NAME?"
}
set options [dict create -delay 15 -level 100.0 -ramp 0.25 -lsb {3.3 3.3 3.3 3.3} \
    -offset {4.0 -7.5 10.2 -2.6} -leak 0.05 -noise 0.5 -corner synthetic]
foreach {name value} [lrange $argv 1 end] {
    if {![dict exists $options $name]} {
        fail "unknown option $name"
    }
    dict set options $name $value
}
dict with options {}
if {![string is integer -strict ${-delay}] || ${-delay} < 0 || ${-delay} > 63} {
    fail "-delay must be an integer from 0 to 63 (1/64 UI)"
}
foreach name {-level -ramp -leak -noise} {
    if {![string is double -strict [dict get $options $name]]} {
        fail "$name must be a number"
    }
}
foreach name {-lsb -offset} {
    if {[llength [dict get $options $name]] != 4} {
        fail "$name needs four values (D0 E0 D1 E1)"
    }
}

set state 0x7f
set pattern {}
for {set n 0} {$n < 127} {incr n} {
    lappend pattern [expr {($state >> 6) & 1}]
    set feedback [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
    set state [expr {(($state << 1) | $feedback) & 0x7f}]
}

# level at time t (UI) of a pattern given as a command prefix returning bit n
proc level_at {bit t} {
    global -level -ramp
    set n [expr {int(floor($t))}]
    set fraction [expr {$t - $n}]
    set here [expr {[{*}$bit $n] ? ${-level} : -${-level}}]
    if {$fraction < ${-ramp} / 2.0} {
        set other [expr {[{*}$bit [expr {$n - 1}]] ? ${-level} : -${-level}}]
        set weight [expr {0.5 + $fraction / ${-ramp}}]
    } elseif {$fraction > 1.0 - ${-ramp} / 2.0} {
        set other [expr {[{*}$bit [expr {$n + 1}]] ? ${-level} : -${-level}}]
        set weight [expr {0.5 + (1.0 - $fraction) / ${-ramp}}]
    } else {
        return $here
    }
    return [expr {$weight * $here + (1.0 - $weight) * $other}]
}

proc prbs_bit {n} {
    global pattern
    return [lindex $pattern [expr {$n % 127}]]
}

proc alternating_bit {n} {
    return [expr {($n % 2) == 0}]
}

set out [open [lindex $argv 0] w]
puts $out "kudra_table 2"
puts $out "# Synthetic noise-free PRBS7 eye of +-${-level} mV, crossings ${-ramp} UI wide, clock delay ${-delay}/64 UI"
puts $out "# written by tests/cases/synthetic_table.tcl"
puts $out "corner ${-corner}"
puts $out "lsb_mv ${-lsb}"
puts $out "offset_mv ${-offset}"
puts $out "cal_leak ${-leak}"
puts $out "noise_mv ${-noise}"
foreach {sampler half} {D0 0 E0 0 D1 1 E1 1} {
    for {set code 0} {$code < 64} {incr code} {
        set values {}
        for {set cycle 0} {$cycle < 127} {incr cycle} {
            set t [expr {2.0 * $cycle + $half + (${-delay} + 2.0 * $code) / 64.0}]
            lappend values [expr {int(round(10.0 * [level_at prbs_bit $t]))}]
        }
        puts $out "prbs $sampler $code [join $values { }]"
    }
}
foreach {sampler half} {D0 0 E0 0 D1 1 E1 1} {
    for {set code 0} {$code < 64} {incr code} {
        set t [expr {$half + (${-delay} + 2.0 * $code) / 64.0}]
        puts $out "alt $sampler $code [expr {int(round(10.0 * [level_at alternating_bit $t]))}]"
    }
}
close $out
