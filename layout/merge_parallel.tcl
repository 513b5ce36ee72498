#!/usr/bin/env tclsh
# Parallel devices of an extracted netlist as one device with m
#
# Magic writes every finger of the trim DACs as a device of its own, nearly 600 in the pair, and
# ngspice then takes four to six times as long as on the schematic. Fingers with the same gate, bulk,
# size and the same two channel nets are one device with m, and their junction areas and
# perimeters are averaged, which keeps the sum that the model sees. Capacitors pass unchanged.

proc usage {} {
    puts stderr "usage: tclsh layout/merge_parallel.tcl EXTRACTED.spice MERGED.spice"
    exit 2
}

# SPICE number with its scale suffix
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> value suffix]} {
        error "not a number: $text"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

# logical lines, with continuations joined
proc netlist_lines {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path: a continuation line opens the file"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

proc merge {lines} {
    set header {}
    set devices [dict create]
    set order {}
    set others {}
    set subckt 0
    set ends 0
    foreach line $lines {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            if {!$subckt} {lappend header $line}
            continue
        }
        set words [regexp -all -inline {\S+} $trimmed]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$subckt} {error "a second .subckt: $trimmed"}
            set subckt 1
            lappend header $trimmed
            continue
        }
        if {$first eq ".ends"} {
            set ends 1
            continue
        }
        if {!$subckt || $ends} {
            error "a line outside the subcircuit: $trimmed"
        }
        switch -glob -- $first {
            x* {
                if {[llength $words] < 6} {error "a device with too few words: $trimmed"}
                lassign $words name drain gate source bulk model
                set values [dict create]
                foreach pair [lrange $words 6 end] {
                    if {![regexp {^([A-Za-z_]+)=(\S+)$} $pair -> key value]} {
                        error "an unparsed parameter $pair in: $trimmed"
                    }
                    dict set values [string tolower $key] $value
                }
                foreach key {w l ad as pd ps} {
                    if {![dict exists $values $key]} {error "no $key in: $trimmed"}
                    dict set values $key [spice_number [dict get $values $key]]
                }
                if {[dict exists $values m]} {error "a device that already has m: $trimmed"}

                # one orientation for each pair of channel nets
                if {[string compare $drain $source] > 0} {
                    lassign [list $source $drain] drain source
                    lassign [list [dict get $values as] [dict get $values ad]] ad as
                    lassign [list [dict get $values ps] [dict get $values pd]] pd ps
                    dict set values ad $ad
                    dict set values as $as
                    dict set values pd $pd
                    dict set values ps $ps
                }
                set key [list $model $drain $gate $source $bulk [dict get $values w] [dict get $values l] \
                    [dict remove $values w l ad as pd ps]]
                if {![dict exists $devices $key]} {
                    dict set devices $key [dict create name $name count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
                    lappend order $key
                }
                dict with devices $key {
                    incr count
                    foreach part {ad as pd ps} {
                        set $part [expr {[set $part] + [dict get $values $part]}]
                    }
                }
            }
            c* {
                if {[llength $words] != 4} {error "a capacitor that is not NAME A B VALUE: $trimmed"}
                spice_number [lindex $words 3]
                lappend others $trimmed
            }
            default {
                error "an element that is neither a device nor a capacitor: $trimmed"
            }
        }
    }
    if {!$subckt} {error "no .subckt"}
    if {!$ends} {error "no .ends"}
    if {[llength $order] == 0} {error "no device"}

    set out $header
    foreach key $order {
        lassign $key model drain gate source bulk width length extra
        set entry [dict get $devices $key]
        set count [dict get $entry count]
        set line "[dict get $entry name] $drain $gate $source $bulk $model"
        foreach part {ad pd as ps} {
            append line [format " %s=%.6g" $part [expr {[dict get $entry $part] / $count}]]
        }
        append line [format " w=%.6g l=%.6g" $width $length]
        dict for {name value} $extra {
            append line " $name=$value"
        }
        append line " m=$count"
        lappend out $line
    }
    lappend out {*}$others
    lappend out ".ends"
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} usage
    lassign $argv source target
    if {![file readable $source]} {
        puts stderr "merge_parallel: no extracted netlist $source"
        exit 1
    }
    if {[catch {merge [netlist_lines $source]} out]} {
        puts stderr "merge_parallel: $source: $out"
        exit 1
    }
    set handle [open $target w]
    puts $handle "* parallel devices merged by layout/merge_parallel.tcl from $source"
    puts $handle [join $out "\n"]
    close $handle
    set devices [llength [lsearch -all -regexp $out {^[Xx]}]]
    puts "merge_parallel: wrote $target with $devices devices"
}
