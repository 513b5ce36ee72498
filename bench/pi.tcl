#!/usr/bin/env tclsh
# pi bench: clk_receiver and both interpolators stepped through all 64 codes

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench/spice_run.tcl]

# Settling per code, in 1 ns clock periods. The report measures the last two periods.
set periods_per_step 4

# Wait before the first step. The clocks' start kicks VBN by several mV, and the bias cell's
# filter lets it back with a time constant near 28 ns at ss_1v14_105c, so the kick needs about
# 100 ns to fall under 0.2 mV.
set settle_ns 100
set edge_ns 0.05
set period_ns 1.0

# The sweep runs as this many decks of consecutive steps, each its own ngspice, which matches
# the three runs a bench has at once. The count is fixed so that the figures do not depend on
# the machine.
set pi_chunks 3

# A chunk after the first starts this many steps before its own, the first held through the
# settling time. Slow nodes lag a ramp of codes by about 0.2 ps one step later, so one step of
# history is not enough to match the long sweep.
set warmup_steps 3

# code to (POL[1], POL[0], Q weight), as the logic decodes it
proc decode {code} {
    set code [expr {$code % 64}]
    set quadrant [expr {$code / 16}]
    set k [expr {$code % 16}]
    switch $quadrant {
        0 { return [list 0 0 $k] }
        1 { return [list 0 1 [expr {16 - $k}]] }
        2 { return [list 1 1 $k] }
        3 { return [list 1 0 [expr {16 - $k}]] }
    }
}

# Slew limiter moves: the weight first, then any polarity flip in a step of its own
proc moves {from to} {
    lassign $from pol1 pol0 weight
    lassign $to new1 new0 new_weight
    set result [list [list $pol1 $pol0 $new_weight 0]]
    if {$pol1 != $new1 || $pol0 != $new0} {
        if {$new_weight != 0 && $new_weight != 16} {
            error "polarity flip at weight $new_weight"
        }
        lappend result [list $new1 $new0 $new_weight 1]
    }
    return $result
}

# Steps: data code 0 to 64 (back to 0), edge code 16 ahead
proc schedule {offset} {
    set steps [list [list 0 $offset [concat [decode 0] 0] [concat [decode $offset] 0]]]
    for {set code 1} {$code <= 64} {incr code} {
        set data [moves [decode [expr {$code - 1}]] [decode $code]]
        set edge [moves [decode [expr {$code - 1 + $offset}]] [decode [expr {$code + $offset}]]]
        set count [expr {max([llength $data], [llength $edge])}]
        for {set i 0} {$i < $count} {incr i} {
            set d [lindex $data [expr {min($i, [llength $data] - 1)}]]
            set e [lindex $edge [expr {min($i, [llength $edge] - 1)}]]
            lappend steps [list [expr {$code % 64}] [expr {($code + $offset) % 64}] $d $e]
        }
    }
    return $steps
}

proc header_vdd {header} {
    set handle [open $header]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $text -> vdd]} {
        error "$header sets no vdd parameter"
    }
    return $vdd
}

# One PWL per control register; levels change at the start of each step
proc control_source {name node values vdd step_ns settle_ns edge_ns} {
    set points [list 0 [expr {[lindex $values 0] * $vdd}]]
    set level [lindex $values 0]
    set index 0
    foreach value $values {
        if {$value != $level} {
            set start [expr {$settle_ns + $index * $step_ns}]
            lappend points ${start}n [expr {$level * $vdd}] [format %gn [expr {$start + $edge_ns}]] [expr {$value * $vdd}]
            set level $value
        }
        incr index
    }
    return "$name $node 0 pwl([join $points { }])"
}

# control pins of one interpolator, in the port order of kudra_clocks
proc pins {prefix} {
    set names [list "${prefix}_POL\[1\]" "${prefix}_POL\[0\]"]
    for {set bit 15} {$bit >= 0} {incr bit -1} {
        lappend names "${prefix}_WT\[$bit\]"
    }
    return $names
}

# trim pins of one sampler pair, data then edge, in its port order
proc trim_pins {half} {
    set names {}
    foreach kind {d e} {
        for {set bit 6} {$bit >= 0} {incr bit -1} {
            lappend names "trim_${kind}${half}_$bit"
        }
    }
    return $names
}

# pin name as a plain lower-case tag for instance and node names
proc pin_tag {name} {
    return [string tolower [string map {\[ "" \] ""} $name]]
}

# The logic's driver of one control pin, fed from the register node
proc control_driver {register pin} {
    return "xdrive_[pin_tag $pin] $register $pin vdd_load 0 control_bit"
}

# level of a control pin in one step's (POL[1], POL[0], weight)
proc pin_level {name setting} {
    lassign $setting pol1 pol0 weight
    if {![regexp {_(POL|WT)\[(\d+)\]$} $name -> kind bit]} {
        error "no control pin: $name"
    }
    if {$kind eq "POL"} {
        return [expr {$bit == 1 ? $pol1 : $pol0}]
    }
    return [expr {$weight > $bit}]
}

# Register PWLs and drivers of every interpolator control pin over the given steps
proc step_controls {steps vdd} {
    global periods_per_step period_ns settle_ns edge_ns
    set step_ns [expr {$periods_per_step * $period_ns}]
    set controls {}
    foreach {prefix column} {PID 2 PIE 3} {
        foreach name [pins $prefix] {
            set values {}
            foreach step $steps {
                lappend values [pin_level $name [lindex $step $column]]
            }
            set register register_[pin_tag $name]
            lappend controls [control_source v[pin_tag $name] $register $values $vdd $step_ns $settle_ns $edge_ns]
            lappend controls [control_driver $register $name]
        }
    }
    return $controls
}

# Deck over some steps, averaging the supply current from from_ns to the end
proc write_pi_deck {path header netlist steps vdd from_ns} {
    global root periods_per_step period_ns settle_ns
    set stop_ns [expr {$settle_ns + [llength $steps] * $periods_per_step * $period_ns}]
    set trims {}
    foreach half {0 1} {
        foreach pin [trim_pins $half] {
            lappend trims [control_driver register_low $pin]
        }
    }
    set deck [open $path w]
    puts $deck "* pi bench: clock receiver and both interpolators stepped through 64 codes"
    puts $deck ".include \"$header\""
    puts $deck ".include \"$netlist\""
    puts $deck ".include \"[file join $root spice/kudra_clocks.sp]\""
    puts $deck "
vdd_clocks vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}

* chip bias reference into the slice's bias cell, which also biases the CTLE
iref vdd_load iref 50u
xbias iref vbn vcm vdd_load 0 bias

* Bench clocks: 50 ohm, 60 ps 20-80 % edges (100 ps full ramp). The complements start high, so
* the operating point already sees two valid differential clocks and VBN takes a smaller kick.
vcki cki_src 0 pulse(0 {vdd} 0 100p 100p 400p 1n)
vckib ckib_src 0 pulse({vdd} 0 0 100p 100p 400p 1n)
vckq ckq_src 0 pulse(0 {vdd} 250p 100p 100p 400p 1n)
vckqb ckqb_src 0 pulse({vdd} 0 250p 100p 100p 400p 1n)
rcki cki_src cki 50
rckib ckib_src ckib 50
rckq ckq_src ckq 50
rckqb ckqb_src ckqb 50

xclocks cki ckib ckq ckqb vbn [join [concat [pins PID] [pins PIE]] " "]
+ dsck dsckb dlck dlckb esck esckb elck elckb vdd 0 kudra_clocks
"
    puts $deck "* interpolator codes from the logic's registers"
    puts $deck [join [step_controls $steps $vdd] "\n"]
    puts $deck "
* Front end held in calibration: the far end idles at mid-rail behind its 50 ohm legs and the
* package, CAL is asserted, and the CTLE gives the samplers its output level at the corner.
vfar_p far_p 0 {vdd/2}
vfar_n far_n 0 {vdd/2}
rfar_p far_p rxp 50
rfar_n far_n rxn 50
cpad_p rxp 0 200f
cpad_n rxn 0 200f
xterm rxp rxn inp inn vcm cal vdd_load 0 rx_term
xctle inp inn outp outn vbn vdd_load 0 ctle
xw_inp inp 0 cparasitic c=5f
xw_inn inn 0 cparasitic c=5f
xw_outp outp 0 cparasitic c=20f
xw_outn outn 0 cparasitic c=20f

* registers: CAL set, sampler trims at code 0
vregister_cal register_cal 0 {vdd}
vregister_low register_low 0 0
[control_driver register_cal cal]
[join $trims "\n"]

* samplers as in the lane: half 0 on the true clocks, half 1 on the complements
xhalf0 outp outn dsck esck [join [trim_pins 0] " "] d0 d0b e0 e0b vdd_load 0 sampler_pair
xhalf1 outp outn dsckb esckb [join [trim_pins 1] " "] d1 d1b e1 e1b vdd_load 0 sampler_pair

* Logic clock pins. Every drawn retimer, demux5 and div5 clock input is one 0.5u/1u inverter,
* so the pins are modelled by those gates: six on DLCK (retimer, four demux5, div5), one on the
* others. The logic itself is left out because it has many times the devices of the clock path
* and shows the clocks nothing but these gates.
xpin_dlck_n 0 dlck 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=6
xpin_dlck_p vdd_load dlck vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u ng=1 m=6
xpin_dlckb_n 0 dlckb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpin_dlckb_p vdd_load dlckb vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpin_elck_n 0 elck 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpin_elck_p vdd_load elck vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpin_elckb_n 0 elckb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpin_elckb_p vdd_load elckb vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u ng=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* Only the clocks and the supply are kept, which saves about 400 MB a chunk.
save v(cki) v(dsck) v(dsckb) v(esck) v(esckb) v(dlck) v(dlckb) v(elck) v(elckb) vdd_clocks#branch
tran 2p ${stop_ns}n 0 20p
if length(time) < 10
  echo \"error: transient did not run\"
  quit 1
end
meas tran i_clocks avg i(vdd_clocks) from=${from_ns}n to=${stop_ns}n
print i_clocks
wrdata pi_waves.txt v(cki) v(dsck) v(dsckb) v(esck) v(esckb) v(dlck) v(dlckb) v(elck) v(elckb)
quit 0
.endc
.end"
    close $deck
    return $stop_ns
}

# Owned steps {first last} of each chunk, as even as the count allows
proc chunk_plan {count total} {
    if {$count < 1 || $count > $total} {
        error "can't split $total steps into $count chunks"
    }
    set plan {}
    for {set chunk 0} {$chunk < $count} {incr chunk} {
        lappend plan [list [expr {$chunk * $total / $count}] [expr {($chunk + 1) * $total / $count - 1}]]
    }
    return $plan
}

proc write_schedule {path steps} {
    global periods_per_step period_ns settle_ns
    set step_ns [expr {$periods_per_step * $period_ns}]
    set handle [open $path w]
    puts $handle "step start_ps stop_ps data_code edge_code data_flip edge_flip"
    set index 0
    foreach step $steps {
        lassign $step data_code edge_code data edge
        set stop [expr {($settle_ns + ($index + 1) * $step_ns) * 1000.0}]
        set start [expr {$stop - 2 * $period_ns * 1000.0}]
        puts $handle [format "%d %.1f %.1f %d %d %d %d" $index $start $stop $data_code $edge_code [lindex $data 3] [lindex $edge 3]]
        incr index
    }
    close $handle
}

# Writes the schedule and one deck per chunk, and returns the ngspice jobs. A chunk after the
# first starts a few steps before its own, so that its steps follow the same steps as in one
# long sweep. pi_chunks.txt gives, per chunk, its first and last own step, the time the chunk
# starts at in the long sweep, where its own steps begin, and its end, all in ns of its own deck.
proc pi_prepare {dir header netlist count} {
    global periods_per_step period_ns settle_ns warmup_steps
    file mkdir $dir
    set vdd [header_vdd $header]
    set steps [schedule 16]
    set step_ns [expr {$periods_per_step * $period_ns}]
    write_schedule [file join $dir pi_schedule.txt] $steps

    set jobs {}
    set plan {}
    set chunk 0
    foreach range [chunk_plan $count [llength $steps]] {
        lassign $range first last
        set folder [file join $dir chunk$chunk]
        file mkdir $folder
        if {$first == 0} {
            set shift 0.0
            set own_ns $settle_ns
            set simulated [lrange $steps 0 $last]
        } else {
            set start [expr {max(0, $first - $warmup_steps)}]
            set shift [expr {$start * $step_ns}]
            set own_ns [expr {$settle_ns + ($first - $start) * $step_ns}]
            set simulated [lrange $steps $start $last]
        }
        set stop_ns [write_pi_deck [file join $folder pi_bench.sp] $header $netlist $simulated $vdd $own_ns]
        lappend plan "$chunk $first $last $shift $own_ns $stop_ns"
        lappend jobs [list $folder pi_bench.log [list ngspice -b pi_bench.sp]]
        incr chunk
    }
    set handle [open [file join $dir pi_chunks.txt] w]
    puts $handle "chunk first last shift_ns own_ns stop_ns"
    puts $handle [join $plan "\n"]
    close $handle
    return $jobs
}

proc read_chunk_plan {path} {
    set lines [split [string trim [read_text $path]] "\n"]
    if {[lindex $lines 0] ne "chunk first last shift_ns own_ns stop_ns"} {
        error "$path has no chunk header"
    }
    set plan {}
    set expected 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 6} {
            error "$path: bad line \"$line\""
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path: bad number in \"$line\""
            }
        }
        lassign $line chunk first last
        if {$chunk != [llength $plan] || $first != $expected || $last < $first} {
            error "$path: chunks do not follow on at \"$line\""
        }
        set expected [expr {$last + 1}]
        lappend plan $line
    }
    if {[llength $plan] == 0} {
        error "$path lists no chunks"
    }
    return $plan
}

# wrdata rows of a chunk {names rows}, rows as {time line}, checked for shape, numbers and order
proc read_waves {path} {
    set lines [split [string trim [read_text $path]] "\n"]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "$path has no wrdata header"
    }
    set rows {}
    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path:$number: [llength $fields] fields, header names [llength $names]"
        }
        foreach field $fields {
            if {![finite_number $field]} {
                error "$path:$number: bad number $field"
            }
        }
        set time [lindex $fields 0]
        if {$time <= $previous} {
            error "$path:$number: time does not increase"
        }
        set previous $time
        lappend rows [list $time $fields]
    }
    if {[llength $rows] < 10} {
        error "$path holds [llength $rows] rows"
    }
    return [list $names $rows]
}

# Level crossings of every vector between two instants. The row's own time is used, since the
# first field of a shifted chunk still holds the chunk's time.
proc crossing_times {rows level from to} {
    set times {}
    set before {}
    foreach row $rows {
        lassign $row time fields
        if {$time < $from} {
            set before $fields
            set t0 $time
            continue
        }
        if {$time > $to} {
            break
        }
        if {$before ne ""} {
            for {set column 1} {$column < [llength $fields]} {incr column} {
                set v0 [expr {[lindex $before $column] - $level}]
                set v1 [expr {[lindex $fields $column] - $level}]
                if {($v0 < 0) != ($v1 < 0)} {
                    lappend times [expr {$t0 + ($time - $t0) * $v0 / ($v0 - $v1)}]
                }
            }
        }
        set before $fields
        set t0 $time
    }
    return $times
}

# Two chunks hold the same settled step before the next chunk's first own step. They are
# joined in that step where no vector of either is near the level, so that a crossing that
# the two place a little apart can't be counted twice.
proc splice_time {early late level from to} {
    set times [lsort -real [concat $from [crossing_times $early $level $from $to] \
        [crossing_times $late $level $from $to] $to]]
    set best 0.0
    set splice $from
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
        if {$t1 - $t0 > $best} {
            set best [expr {$t1 - $t0}]
            set splice [expr {($t0 + $t1) / 2.0}]
        }
    }
    return $splice
}

# Joins the chunks' waveforms into one record on the time of the long sweep, and returns
# the supply current over the own steps of all chunks.
proc merge_chunks {dir vdd out} {
    global period_ns
    set plan [read_chunk_plan [file join $dir pi_chunks.txt]]
    set chunks {}
    set charge 0.0
    set span 0.0
    foreach line $plan {
        lassign $line chunk first last shift own stop
        set folder [file join $dir chunk$chunk]
        set log [check_ngspice_log chunk$chunk/pi_bench.sp [file join $folder pi_bench.log]]
        if {![regexp -line {^i_clocks\s*=\s*([-0-9.eE+]+)\s*$} $log -> current] || ![finite_number $current]} {
            error "no supply current in $folder/pi_bench.log"
        }
        set charge [expr {$charge + $current * ($stop - $own)}]
        set span [expr {$span + $stop - $own}]
        lassign [read_waves [file join $folder pi_waves.txt]] names rows
        if {[info exists header] && $names ne $header} {
            error "chunk $chunk has other vectors than chunk 0"
        }
        set header $names
        if {[lindex $rows end 0] < ($stop - 0.001) * 1e-9} {
            error "chunk $chunk ends at [lindex $rows end 0] s, before its $stop ns"
        }
        set shifted {}
        foreach row $rows {
            lassign $row time fields
            lappend shifted [list [expr {$time + $shift * 1e-9}] $fields]
        }
        lappend chunks [list $shift $shifted]
    }

    set level [expr {0.5 * $vdd}]
    set bounds {}
    for {set index 1} {$index < [llength $chunks]} {incr index} {
        set late [lindex $plan $index]
        set end [expr {([lindex $late 3] + [lindex $late 4]) * 1e-9}]
        lappend bounds [splice_time [lindex $chunks $index-1 1] [lindex $chunks $index 1] $level \
            [expr {$end - 1.5 * $period_ns * 1e-9}] [expr {$end - 0.2 * $period_ns * 1e-9}]]
    }
    lappend bounds Inf

    set handle [open $out w]
    puts $handle " [join [lmap name $header {format %-16s $name}] { }]"
    set low -Inf
    foreach chunk $chunks high $bounds {
        lassign $chunk shift rows
        foreach row $rows {
            lassign $row time fields
            if {$time < $low || $time >= $high} {
                continue
            }
            if {$shift != 0} {
                lset fields 0 [format %.9e $time]
            }
            puts $handle " [join [lmap field $fields {format %-16s $field}] { }]"
        }
        set low $high
    }
    close $handle
    return [expr {$charge / $span}]
}

# Figures of the sweep from the chunks' results, as the pi bench prints them
proc pi_finish {dir vdd seconds} {
    set current [merge_chunks $dir $vdd [file join $dir pi_waves.txt]]
    set python [python_exe]
    if {[catch {exec $python -m kudra.pi_report --waves [file join $dir pi_waves.txt] \
            --schedule [file join $dir pi_schedule.txt] --vdd $vdd --delays [file join $dir pi_delays.txt]} report]} {
        error "pi_report failed: $report"
    }
    set text "[string trimright $report]\n"
    append text [format "current_ma = %.4f\n" [expr {-1000.0 * $current}]]
    append text [format "sim_seconds = %.1f\n" $seconds]
    write_text [file join $dir pi.log] $text
    return $text
}

# Entries of the chunks for run_entries, one each
proc pi_entries {dir header netlist} {
    global pi_chunks
    set entries {}
    set chunk 0
    foreach job [pi_prepare $dir $header $netlist $pi_chunks] {
        set folder [lindex $job 0]
        lappend entries [dict create name pi_chunk$chunk jobs [list $job] finish [list pi_chunk_checked $folder]]
        incr chunk
    }
    return $entries
}

proc pi_chunk_checked {folder} {
    set log [check_ngspice_log pi_bench.sp [file join $folder pi_bench.log]]
    if {![regexp -line {^i_clocks\s*=} $log]} {
        error "no supply current in $folder/pi_bench.log"
    }
    need_file [file join $folder pi_waves.txt]
}

if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

if {[llength $argv] == 3} {
    lassign $argv dir header netlist
    file mkdir $dir
    set dir [file normalize $dir]
    set header [file normalize $header]
    set netlist [file normalize $netlist]
} elseif {[llength $argv] == 0} {
    set dir [signoff_dir]
    set header [env_file SIGNOFF_HEADER]
    set netlist [env_file SIGNOFF_NETLIST]
} else {
    puts stderr "usage: tclsh bench/pi.tcl \[DIR HEADER NETLIST\] (no arguments under signoff)"
    exit 2
}
foreach path [list $header $netlist] {
    if {![file readable $path]} {
        puts stderr "can't read $path"
        exit 1
    }
}
cd $dir

if {[catch {
    set started [clock milliseconds]
    run_entries [pi_entries $dir $header $netlist] [parallel_limit]
    puts -nonewline [pi_finish $dir [header_vdd $header] [expr {([clock milliseconds] - $started) / 1000.0}]]
} message]} {
    puts stderr $message
    exit 1
}
