#!/usr/bin/env tclsh
# Drawn sampler pair against its schematic, corner by corner

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench/blocks.tcl]
set config signoff/sampler_pair.toml
set cell sampler_pair
set offset_row drawn_sampler_offset
set samples 10
set known_corners {tt_1v20_27c ss_1v14_105c ff_1v26_m5c}

# key, label, unit
set figure_rows {
    {aperture "Aperture after the data clock" ps}
    {aperture_edge "Aperture after the edge clock" ps}
    {clk_to_q_1mv "Clock to output at 1 mV" ps}
    {offset "Offset after trim, worst of the samples" mV}
    {trim_up "Trim reach up, least of the samples" mV}
    {trim_down "Trim reach down, least of the samples" mV}
}

# the one line "NAME = number" of a run log
proc log_figure {text name path} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $text]
    if {[llength $found] == 0} {
        error "$path has no figure $name"
    }
    if {[llength $found] > 2} {
        error "$path gives $name more than once"
    }
    set value [lindex $found 1]
    if {![finite_number $value]} {
        error "$path gives $name = $value, which is not a number"
    }
    return $value
}

proc worst_magnitude {values} {
    if {[llength $values] == 0} {
        error "no values to take the worst of"
    }
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

proc least {values} {
    if {[llength $values] == 0} {
        error "no values to take the least of"
    }
    return [tcl::mathfunc::min {*}$values]
}

# the row's value of each sample at one corner, from the values.csv of signoff sim
proc sample_values {path row corner netlist} {
    set lines [split [string trimright [read_text $path] "\r\n"] "\n"]
    if {[string trimright [lindex $lines 0] "\r"] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with the header row,where,value,unit,netlist"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set line [string trimright $line "\r"]
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: can't read the line \"$line\""
        }
        lassign $fields name where value unit found
        if {$name ne $row} {
            continue
        }
        if {![regexp "^$corner sample (\[1-9\]\[0-9\]*)\$" $where -> sample]} {
            error "$path: the line \"$line\" is no sample at $corner"
        }
        if {![finite_number $value]} {
            error "$path: sample $sample has the value \"$value\""
        }
        if {$found ne $netlist} {
            error "$path: sample $sample ran on the $found netlist, not the $netlist"
        }
        if {[dict exists $values $sample]} {
            error "$path holds sample $sample twice"
        }
        dict set values $sample $value
    }
    return $values
}

# worst offset and least trim reach over the samples of one sampler run folder
proc mismatch_figures {dir corner netlist count} {
    global offset_row
    set csv [file join $dir spec/values.csv]
    set offsets [sample_values $csv $offset_row $corner $netlist]
    set numbers {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        lappend numbers $sample
    }
    if {[lsort -integer [dict keys $offsets]] ne $numbers} {
        error "$csv holds the samples [lsort -integer [dict keys $offsets]] of $offset_row at $corner, not 1 to $count"
    }

    set offset {}
    set up {}
    set down {}
    foreach sample $numbers {
        set log [file join $dir spec/sampler ${corner}_sample_$sample run.log]
        set text [read_text $log]
        set value [log_figure $text offset_mv $log]
        set listed [dict get $offsets $sample]
        if {abs($value - $listed) > 1e-6 * max(1.0, abs($listed))} {
            error "$log gives offset_mv = $value, but $csv gives $listed for sample $sample"
        }
        lappend offset $value
        lappend up [log_figure $text trim_up_mv $log]
        lappend down [log_figure $text trim_down_mv $log]
    }
    return [dict create offset [worst_magnitude $offset] trim_up [least $up] trim_down [least $down]]
}

proc aperture_figures {dir corner} {
    set log [file join $dir spec/aperture $corner run.log]
    set text [read_text $log]
    return [dict create aperture [log_figure $text aperture_ps $log] \
        aperture_edge [log_figure $text aperture_edge_ps $log] \
        clk_to_q_1mv [log_figure $text clk_to_q_1mv_ps $log]]
}

# signoff sim also exits 1 when its row misses a limit, and the figures are still compared then.
proc check_sim {text status view log} {
    set said [dict get {schematic "Schematic of sampler_pair" extracted "Extracted netlists"} $view]
    if {$status != 0 && ![regexp -line {^row \S+, missed} $text]} {
        set tail [join [lrange [split [string trim $text] "\n"] end-5 end] "\n"]
        error "signoff sim stopped with exit status $status (see $log):\n$tail"
    }
    if {![regexp -line "^Not a sign-off\\. $said;" $text]} {
        error "signoff sim did not say that it ran the $view view (see $log)"
    }
}

proc layout_figures {text cell log} {
    foreach check {lvs pex} {
        if {![regexp -line "^PASS\\s+$check\\s" $text]} {
            set lines [regexp -all -inline -line {^(?:FAIL|ERROR|\s+(?:fail|error)\s).*$} $text]
            error "the extracted view needs a drawn pair that passes lvs and pex, and $check did not pass (see $log):\n[join $lines \n]"
        }
    }
    if {[llength [regexp -all -inline -line {^figures: .*$} $text]] != 1} {
        error "the layout checks printed no single line of figures (see $log)"
    }
    regexp -line {^figures: (.*)$} $text -> line
    set result [dict create]
    foreach {key name} {area_um2 area_um2 wiring_fF wiring_fF} {
        if {![regexp "(?:^| )$cell\\.$name=(\\S+)" $line -> value] || ![finite_number $value]} {
            error "the layout checks gave no number for $cell.$name (see $log)"
        }
        dict set result $key $value
    }
    return $result
}

proc change_percent {schematic extracted} {
    if {$schematic == 0} {
        error "the schematic figure is 0, so its change has no percentage"
    }
    return [expr {100.0 * ($extracted - $schematic) / abs($schematic)}]
}

proc change_text {percent} {
    set text [format %+.1f $percent]
    if {abs($percent) > 10} {
        return "**$text**"
    }
    return $text
}

# one signoff command with its output in a log; returns its exit status and wall seconds
proc run_signoff {log arguments} {
    global root
    set start [clock milliseconds]
    set status 0
    if {[catch {exec -ignorestderr {*}[concat signoff $arguments] >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "signoff did not run: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc table {corners views figures layout times missed command} {
    global figure_rows samples cell
    set both [expr {[llength $views] == 2}]
    set lines [list "Generated by $command; do not edit." ""]
    lappend lines "# Sampler pair: drawn layout against schematic" ""

    # figures
    set head "| Figure | Unit |"
    set rule "|---|---|"
    foreach corner $corners {
        foreach view $views {
            append head " $corner $view |"
            append rule "---|"
        }
        if {$both} {
            append head " $corner change (%) |"
            append rule "---|"
        }
    }
    lappend lines $head $rule
    foreach entry $figure_rows {
        lassign $entry key label unit
        set line "| [string map [list "the samples" "$samples samples"] $label] | $unit |"
        foreach corner $corners {
            foreach view $views {
                append line " [format %.4g [dict get $figures "$view $corner" $key]] |"
            }
            if {$both} {
                set percent [change_percent [dict get $figures "schematic $corner" $key] \
                    [dict get $figures "extracted $corner" $key]]
                append line " [change_text $percent] |"
            }
        }
        lappend lines $line
    }
    lappend lines ""
    if {$both} {
        lappend lines "The change is the extracted figure less the schematic one, in percent of the schematic one.\
            Changes beyond 10 % either way are in bold."
    } elseif {$views eq "schematic"} {
        lappend lines "The extracted view was not run, so there is no change column and no layout figure."
    } else {
        lappend lines "The schematic view was not run, so there is no change column."
    }
    lappend lines "The offset after trim is what is left within one trim step, since calibration keeps the lowest code\
        that reads 0. A small shift of the untrimmed offset can move it by most of a step, so a large change there\
        is not by itself a fault of the layout."
    foreach entry $missed {
        lappend lines "signoff sim reported its row missed at $entry."
    }

    # layout
    if {[dict size $layout] > 0} {
        lappend lines "" "| Layout figure | Value | Unit |" "|---|---|---|"
        lappend lines "| Area ($cell.area_um2) | [format %.1f [dict get $layout area_um2]] | um2 |"
        lappend lines "| Wiring capacitance ($cell.wiring_fF) | [format %.2f [dict get $layout wiring_fF]] | fF |"
    }

    # wall times
    lappend lines "" "| Run | Wall time (s) |" "|---|---|"
    set total 0.0
    foreach entry $times {
        lassign $entry label seconds
        lappend lines "| $label | [format %.0f $seconds] |"
        set total [expr {$total + $seconds}]
    }
    lappend lines "| all runs | [format %.0f $total] |"
    return "[join $lines \n]\n"
}

proc usage {} {
    puts stderr "usage: tclsh bench/pair_compare.tcl \[-view schematic|extracted|both\] \[-corner NAME\]... \[-jobs N\]"
    exit 2
}

proc main {argv} {
    global root config cell samples known_corners

    # options
    set view both
    set corners {}
    set jobs 2
    if {[llength $argv] % 2} {
        usage
    }
    foreach {option value} $argv {
        switch -- $option {
            -view { set view $value }
            -corner { lappend corners $value }
            -jobs { set jobs $value }
            default { usage }
        }
    }
    if {$view ni {schematic extracted both}} {
        usage
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr "-jobs takes a whole number of cores, 1 or more"
        exit 2
    }
    foreach corner $corners {
        if {$corner ni $known_corners} {
            puts stderr "no corner $corner (one of: $known_corners)"
            exit 2
        }
    }
    set chosen {}
    foreach corner $known_corners {
        if {[llength $corners] == 0 || $corner in $corners} {
            lappend chosen $corner
        }
    }
    set corners $chosen
    set views [expr {$view eq "both" ? {schematic extracted} : $view}]
    set command "tclsh bench/pair_compare.tcl [join $argv]"

    cd $root
    set out build/pair_compare
    file mkdir $out
    file delete -force $out/table.md
    set figures [dict create]
    set layout [dict create]
    set times {}
    set missed {}

    # layout checks first, since a pair that is not drawn stops the extracted view
    if {"extracted" in $views} {
        set log $out/layout_checks.log
        lassign [run_signoff $log [list run $config --only lvs,pex -v -j $jobs --out $out/layout_checks]] status seconds
        set layout [layout_figures [read_text $log] $cell $log]
        lappend times [list "signoff run --only lvs,pex" $seconds]
    }

    foreach corner $corners {
        foreach view $views {
            foreach bench {sampler aperture} {
                set dir $out/${bench}_${view}_$corner
                set log $dir.log
                set arguments [list sim $config $bench --corner $corner -j $jobs --out $dir]
                if {$bench eq "sampler"} {
                    lappend arguments --samples $samples
                }
                if {$view eq "schematic"} {
                    lappend arguments --schematic
                }
                puts "signoff [join $arguments]"
                flush stdout
                lassign [run_signoff $log $arguments] status seconds
                set text [read_text $log]
                check_sim $text $status $view $log
                if {$status != 0} {
                    lappend missed "$corner on the $view view"
                }
                if {$bench eq "sampler"} {
                    set found [mismatch_figures $dir $corner [dict get {schematic schematic extracted layout} $view] $samples]
                } else {
                    set found [aperture_figures $dir $corner]
                }
                dict for {key value} $found {
                    dict set figures "$view $corner" $key $value
                }
                lappend times [list "signoff sim $bench, $corner, $view, -j $jobs" $seconds]
                puts [format "  %.0f s" $seconds]
            }
        }
    }

    set handle [open $out/table.md w]
    puts -nonewline $handle [table $corners $views $figures $layout $times $missed $command]
    close $handle
    puts "wrote $out/table.md"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "pair_compare: $message"
        exit 1
    }
}
