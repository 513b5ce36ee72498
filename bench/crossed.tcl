#!/usr/bin/env tclsh
# Crossed corners: the short block benches where process, supply, temperature and passives cross

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench/spice_run.tcl]

# name, MOS corner, res, cap, hbt, supply, temperature
set crossings {
    {ss_1v14_m5c         ss wcs wcs wcs 1.14 -5}
    {ff_1v14_105c        ff bcs bcs bcs 1.14 105}
    {ss_1v14_105c_rcbcs  ss bcs bcs wcs 1.14 105}
    {ff_1v26_m5c_rcwcs   ff wcs wcs bcs 1.26 -5}
}

# The locked corners, run by name only, show that these decks match sign-off's own.
set references {
    {tt_1v20_27c   tt typ typ typ 1.2 27}
    {ss_1v14_105c  ss wcs wcs wcs 1.14 105}
    {ff_1v26_m5c   ff bcs bcs bcs 1.26 -5}
}

# benches in run order
set benches {rx_term ctle retimer demux pi aperture sampler}
set extra_decks [dict create aperture bench/sampler_aperture.sp sampler bench/sampler.sp]
set cells {rx_term ctle bias clk_receiver pi sampler_pair retimer demux5 div5}

proc usage {} {
    puts stderr "usage: tclsh bench/crossed.tcl \[-crossing NAME\]... \[-bench NAME\]..."
    exit 2
}

# TOML tables of one kind as dicts: flat keys, strings, numbers, booleans, string lists and inline tables
proc toml_tables {path kind} {
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set tables {}
    set current ""
    set inside 0
    set pending ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$pending ne ""} {
            set line "$pending $line"
            set pending ""
        }
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> name]} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$name eq $kind}]
            set current [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path:$number: can't read \"$line\""
        }
        if {[string index $value 0] eq "\[" && [string index $value end] ne "\]"} {
            set pending $line
            continue
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            dict set current $key $text
        } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
            set list {}
            foreach item [split $items ","] {
                set item [string trim $item]
                if {$item eq ""} {
                    continue
                }
                if {![regexp {^"([^"]*)"$} $item -> text]} {
                    error "$path:$number: can't read the list item $item"
                }
                lappend list $text
            }
            dict set current $key $list
        } elseif {[string is double -strict $value] || $value in {true false}} {
            dict set current $key $value
        } elseif {[regexp {^\{(.*)\}$} $value -> items]} {
            set table [dict create]
            foreach item [split $items ","] {
                if {![regexp {^\s*([A-Za-z_]+)\s*=\s*"?([^"]*?)"?\s*$} $item -> name text]} {
                    error "$path:$number: can't read the table item $item"
                }
                dict set table $name $text
            }
            dict set current $key $table
        } else {
            error "$path:$number: can't read the value of $key"
        }
    }
    if {$pending ne ""} {
        error "$path: unclosed list at the end"
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

proc header {path crossing} {
    global kit root
    lassign $crossing name mos res cap hbt vdd temp
    set handle [open $path w]
    puts $handle "* crossed corner $name: mos $mos, res $res, cap $cap, hbt $hbt, $vdd V, $temp C"
    puts $handle ".lib $kit/models/cornerMOSlv.lib mos_$mos"
    puts $handle ".lib $kit/models/cornerMOShv.lib mos_$mos"
    puts $handle ".lib $kit/models/cornerRES.lib res_$res"
    puts $handle ".lib $kit/models/cornerCAP.lib cap_$cap"
    puts $handle ".lib $kit/models/cornerHBT.lib hbt_$hbt"
    puts $handle ".lib $kit/models/cornerDIO.lib dio_$mos"
    puts $handle ".include $kit/models/sg13g2_bondpad.lib"
    puts $handle ".option seed=1"
    puts $handle ".temp $temp"
    puts $handle ".param vdd=$vdd"
    # the [spice] includes of signoff/kudra.toml
    puts $handle ".include \"[file join $::env(PDK_ROOT) ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]\""
    puts $handle ".include \"[file join $root bench/control_bit.sp]\""
    close $handle
    return [file normalize $path]
}

proc figures {text} {
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value] && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# one bench at one crossing, in a folder of its own; returns its figures
proc run_bench {bench crossing} {
    global root benches_of header_of netlist
    set name [lindex $crossing 0]
    set dir [file join $root build/crossed $name $bench]
    file delete -force $dir
    file mkdir $dir
    set headerfile [header [file join $dir header.sp] $crossing]
    cd $dir
    if {$bench eq "pi"} {
        set text [exec_logged pi.out tclsh [file join $root bench/pi.tcl] $dir $headerfile $netlist]
    } else {
        set deck [compose_deck run.sp "$bench at crossed corner $name" $headerfile $netlist \
            [list [file join $root [dict get $benches_of $bench]]] {}]
        set text [run_ngspice $deck run.log]
    }
    cd $root
    return [figures $text]
}

# rows of this bench's figures, with the verdict at a crossing
proc judge {bench values rows} {
    set lines {}
    set missed 0
    dict for {figure value} $values {
        set matched 0
        foreach row $rows {
            if {[dict get $row figure] ne "$bench.$figure"} {
                continue
            }
            set matched 1
            set limit {}
            set ok 1
            if {[dict exists $row min]} {
                lappend limit ">= [dict get $row min]"
                set ok [expr {$ok && $value >= [dict get $row min]}]
            }
            if {[dict exists $row max]} {
                lappend limit "<= [dict get $row max]"
                set ok [expr {$ok && $value <= [dict get $row max]}]
            }
            set verdict [expr {$ok ? "pass" : "MISS"}]
            if {[dict exists $row stretch] && [dict get $row stretch]} {
                set verdict "$verdict (stretch)"
            } elseif {[dict exists $row at]} {
                set verdict "$verdict (row holds at [join [dict get $row corners] {, }] with [dict get $row at] only)"
            } elseif {[dict exists $row corners] && ![dict exists $row samples]} {
                set verdict "$verdict (row holds at [join [dict get $row corners] {, }] only)"
            } elseif {!$ok} {
                incr missed
            }
            if {[dict exists $row samples]} {
                set verdict "$verdict (nominal sample, no mismatch)"
            }
            lappend lines [format "  %-26s %12.5g  %-34s %-12s %s" $figure $value [dict get $row name] [join $limit " "] $verdict]
        }
        if {!$matched} {
            lappend lines [format "  %-26s %12.5g" $figure $value]
        }
    }

    # every row of this bench that holds at all corners must have its figure
    foreach row $rows {
        if {[regexp "^$bench\\.(.+)\$" [dict get $row figure] -> figure] && ![dict exists $values $figure]} {
            lappend lines [format "  %-26s %12s  %-34s %s" $figure "-" [dict get $row name] "MISS (not printed)"]
            incr missed
        }
    }
    return [list $missed $lines]
}

# arguments
set chosen_crossings {}
set chosen_benches {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set option [lindex $argv $i]
    set value [lindex $argv [incr i]]
    switch -- $option {
        -crossing { lappend chosen_crossings $value }
        -bench { lappend chosen_benches $value }
        default { usage }
    }
}
if {[llength $chosen_crossings] == 0} {
    foreach crossing $crossings {
        lappend chosen_crossings [lindex $crossing 0]
    }
}
if {[llength $chosen_benches] == 0} {
    set chosen_benches $benches
}
foreach bench $chosen_benches {
    if {$bench ni $benches} {
        puts stderr "no bench $bench (one of: $benches)"
        exit 2
    }
}

# kit, netlists and start-up file
if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 1
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2/libs.tech/ngspice]
file mkdir [file join $root build/crossed/spice]
# The drawn pair is simulated as extracted, as in every sign-off bench.
if {[catch {write_cells_netlist [file join $root build/crossed/cells.spice] $cells} netlist]} {
    puts stderr $netlist
    exit 1
}
set handle [open [file join $root build/crossed/spice/.spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
foreach path [lsort [glob [file join $kit osdi *.osdi]]] {
    puts $handle "osdi $path"
}
close $handle
set env(SPICE_USERINIT_DIR) [file join $root build/crossed/spice]
set env(PDK) ihp-sg13g2

# deck benches from the configuration, rows from it and from the locked limits
set benches_of $extra_decks
foreach entry [toml_tables [file join $root signoff/kudra.toml] bench] {
    if {[dict exists $entry deck]} {
        dict set benches_of [dict get $entry name] [dict get $entry deck]
    }
}
set rows [concat [toml_tables [file join $root signoff/kudra.toml] spec] \
    [toml_tables [file join $root signoff/kudra.limits.toml] spec]]
foreach bench $chosen_benches {
    if {$bench ne "pi" && ![dict exists $benches_of $bench]} {
        puts stderr "no deck for bench $bench"
        exit 1
    }
}

# runs, one ngspice at a time
set failed {}
set missed_total 0
set summary [open [file join $root build/crossed/summary.txt] a]
foreach name $chosen_crossings {
    set index [lsearch -index 0 [concat $crossings $references] $name]
    if {$index < 0} {
        puts stderr "no crossing $name"
        exit 2
    }
    set crossing [lindex [concat $crossings $references] $index]
    foreach bench $chosen_benches {
        set start [clock milliseconds]
        if {[catch {run_bench $bench $crossing} values]} {
            cd $root
            set text "$name $bench: FAILED: $values"
            lappend failed "$name $bench"
        } else {
            lassign [judge $bench $values $rows] missed lines
            incr missed_total $missed
            set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
            set text "$name $bench ($seconds s, [expr {$missed ? "$missed missed" : "no row missed"}])\n[join $lines \n]"
        }
        puts $text
        puts $summary $text
        flush stdout
        flush $summary
    }
}
close $summary

if {[llength $failed] > 0 || $missed_total > 0} {
    puts "crossed corners: [llength $failed] runs failed ([join $failed {, }]), $missed_total rows missed"
    exit 1
}
puts "crossed corners: every run finished and no row missed"
