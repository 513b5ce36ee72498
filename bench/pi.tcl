#!/usr/bin/env tclsh
# pi bench: clk_receiver and both interpolators swept through all 64 codes, then each quadrant crossing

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

# A crossing run starts from an operating point with VBN held at the sweep's value. Its sampler
# clocks' low time is still 70 ps short 4 ns in and within a few ps by 7 ns at ss, so the code
# before the crossing is held for 9 ns and the report reads only its last period.
set crossing_settle_ns 5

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

# A pin that stays still: its route from the register's static level
proc control_hold {register pin} {
    return "xhold_[pin_tag $pin] $register $pin 0 control_held"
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

# Register sources of every interpolator control pin over the given steps. A pin that changes is
# driven as the logic drives it, and one that stays still is held through its route.
proc step_controls {steps vdd settle_ns} {
    global periods_per_step period_ns edge_ns
    set step_ns [expr {$periods_per_step * $period_ns}]
    set controls {}
    foreach {prefix column} {PID 2 PIE 3} {
        foreach name [pins $prefix] {
            set values {}
            foreach step $steps {
                lappend values [pin_level $name [lindex $step $column]]
            }
            set register register_[pin_tag $name]
            if {[llength [lsort -unique $values]] == 1} {
                lappend controls "v[pin_tag $name] $register 0 [expr {[lindex $values 0] * $vdd}]"
                lappend controls [control_hold $register $name]
            } else {
                lappend controls [control_source v[pin_tag $name] $register $values $vdd $step_ns $settle_ns $edge_ns]
                lappend controls [control_driver $register $name]
            }
        }
    }
    return $controls
}

# Deck over the given steps after a wait of settle_ns. probes lists {name ns}: VBN measured at
# those instants. held_vbn, when given, holds VBN at that level through the operating point.
proc write_pi_deck {path header netlist steps vdd settle_ns {probes {}} {held_vbn {}}} {
    global root periods_per_step period_ns
    set stop_ns [expr {$settle_ns + [llength $steps] * $periods_per_step * $period_ns}]
    set trims {}
    foreach half {0 1} {
        foreach pin [trim_pins $half] {
            lappend trims [control_hold register_low $pin]
        }
    }
    set measures {}
    foreach probe $probes {
        lassign $probe name at_ns
        if {$at_ns <= 0 || $at_ns > $stop_ns} {
            error "VBN probe $name at $at_ns ns lies outside the run"
        }
        lappend measures "meas tran $name find v(vbn) at=${at_ns}n" "print $name"
    }
    set deck [open $path w]
    puts $deck "* pi bench: clock receiver and both interpolators stepped through their codes"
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
    puts $deck [join [step_controls $steps $vdd $settle_ns] "\n"]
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

* registers: CAL set, sampler trims at code 0, both still through the run
vregister_cal register_cal 0 {vdd}
vregister_low register_low 0 0
[control_hold register_cal cal]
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
"
    if {$held_vbn ne ""} {
        puts $deck "* VBN starts where the sweep left it at the code before, not at its quiet level"
        puts $deck ".ic v(vbn)=$held_vbn\n"
    }
    puts $deck ".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* Only the clocks, VBN and the supply are kept, which saves about 2 MB a simulated nanosecond.
save v(cki) v(dsck) v(dsckb) v(esck) v(esckb) v(dlck) v(dlckb) v(elck) v(elckb) v(vbn) vdd_clocks#branch
tran 2p ${stop_ns}n 0 20p
if length(time) < 10
  echo \"error: transient did not run\"
  quit 1
end
meas tran i_clocks avg i(vdd_clocks) from=${settle_ns}n to=${stop_ns}n
print i_clocks
[join $measures "\n"]
wrdata pi_waves.txt v(cki) v(dsck) v(dsckb) v(esck) v(esckb) v(dlck) v(dlckb) v(elck) v(elckb)
quit 0
.endc
.end"
    close $deck
    return $stop_ns
}

proc write_schedule {path steps settle_ns} {
    global periods_per_step period_ns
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

# First and last step of the run through each quadrant crossing: the code before the weight
# leaves, the weight's move and the polarity flip, whose four periods see the pulses settle
proc crossing_ranges {steps} {
    set ranges {}
    set index 0
    foreach step $steps {
        if {[lindex $step 2 3] || [lindex $step 3 3]} {
            if {$index < 2} {
                error "a polarity flips in step $index, before any code has settled"
            }
            lappend ranges [list [expr {$index - 2}] $index]
        }
        incr index
    }
    if {[llength $ranges] == 0} {
        error "the sweep crosses no quadrant"
    }
    return $ranges
}

# VBN probes of the sweep: the end of the step before each crossing's weight move
proc crossing_probes {steps} {
    global settle_ns periods_per_step period_ns
    set probes {}
    set number 0
    foreach range [crossing_ranges $steps] {
        set first [lindex $range 0]
        lappend probes [list vbn_crossing$number [expr {$settle_ns + ($first + 1) * $periods_per_step * $period_ns}]]
        incr number
    }
    return $probes
}

# One ngspice job for the continuous sweep of all 64 codes of both interpolators
proc sweep_entry {dir header netlist {probes {}}} {
    global settle_ns
    file mkdir $dir
    set steps [schedule 16]
    write_schedule [file join $dir pi_schedule.txt] $steps $settle_ns
    write_pi_deck [file join $dir pi_bench.sp] $header $netlist $steps [header_vdd $header] $settle_ns $probes
    return [dict create name pi_sweep jobs [list [list $dir pi_bench.log [list ngspice -b pi_bench.sp]]] \
        finish [list pi_run_checked $dir]]
}

proc pi_run_checked {folder} {
    set log [check_ngspice_log pi_bench.sp [file join $folder pi_bench.log]]
    supply_current $folder $log
    need_file [file join $folder pi_waves.txt]
}

proc supply_current {folder log} {
    if {![regexp -line {^i_clocks\s*=\s*(\S+)\s*$} $log -> current] || ![finite_number $current]} {
        error "no supply current in $folder/pi_bench.log"
    }
    return $current
}

# Figures of the sweep, and its delay table in pi_delays.txt
proc sweep_figures {dir vdd} {
    set log [check_ngspice_log pi_bench.sp [file join $dir pi_bench.log]]
    set current [supply_current $dir $log]
    if {[catch {exec [python_exe] -m kudra.pi_report --waves [file join $dir pi_waves.txt] \
            --schedule [file join $dir pi_schedule.txt] --vdd $vdd --delays [file join $dir pi_delays.txt]} report]} {
        error "pi_report failed on the sweep: $report"
    }
    return "[string trimright $report]\n[format {current_ma = %.4f} [expr {-1000.0 * $current}]]\n"
}

# VBN at each crossing's start, as the sweep's log prints it
proc crossing_levels {dir count} {
    set log [read_text [file join $dir pi_bench.log]]
    set levels {}
    for {set number 0} {$number < $count} {incr number} {
        if {![regexp -line "^vbn_crossing$number\\s*=\\s*(\\S+)\\s*$" $log -> level] || ![finite_number $level]} {
            error "the sweep's log holds no VBN for crossing $number"
        }
        lappend levels $level
    }
    return $levels
}

# One short run per quadrant crossing, from the sweep's VBN at the code before it
proc crossing_entries {dir header netlist levels} {
    global crossing_settle_ns
    set steps [schedule 16]
    set vdd [header_vdd $header]
    set entries {}
    set number 0
    foreach range [crossing_ranges $steps] level $levels {
        set folder [file join $dir crossing$number]
        file mkdir $folder
        set part [lrange $steps {*}$range]
        write_schedule [file join $folder pi_schedule.txt] $part $crossing_settle_ns
        write_pi_deck [file join $folder pi_bench.sp] $header $netlist $part $vdd $crossing_settle_ns {} $level
        lappend entries [dict create name pi_crossing$number jobs [list [list $folder pi_bench.log [list ngspice -b pi_bench.sp]]] \
            finish [list pi_run_checked $folder]]
        incr number
    }
    return $entries
}

# Pulse, low time and lag figures of one crossing run
proc crossing_figures {folder vdd} {
    if {[catch {exec [python_exe] -m kudra.pi_report --crossing --waves [file join $folder pi_waves.txt] \
            --schedule [file join $folder pi_schedule.txt] --vdd $vdd} report]} {
        error "pi_report failed on $folder: $report"
    }
    return $report
}

# The whole pi bench: the sweep, then the crossings, each figure the worst of all its runs
proc pi_bench {dir header netlist} {
    set vdd [header_vdd $header]
    set steps [schedule 16]
    set probes [crossing_probes $steps]

    set started [clock milliseconds]
    run_entries [list [sweep_entry [file join $dir sweep] $header $netlist $probes]] 1
    set sweep_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set sweep_cpu [children_cpu_seconds]
    set sweep [sweep_figures [file join $dir sweep] $vdd]

    set levels [crossing_levels [file join $dir sweep] [llength $probes]]
    set entries [crossing_entries $dir $header $netlist $levels]
    set cpu_before [children_cpu_seconds]
    run_entries $entries [parallel_limit]
    set crossing_cpu [expr {[children_cpu_seconds] - $cpu_before}]

    set pulse [figure_of $sweep min_pulse_ps]
    set low [figure_of $sweep sampler_clock_low_ps]
    set lag [figure_of $sweep clock_lag_ps]
    set crossing_pulse Inf
    set crossing_low Inf
    set crossing_lag -Inf
    set text ""
    for {set number 0} {$number < [llength $entries]} {incr number} {
        set report [crossing_figures [file join $dir crossing$number] $vdd]
        set crossing_pulse [expr {min($crossing_pulse, [figure_of $report min_pulse_ps])}]
        set crossing_low [expr {min($crossing_low, [figure_of $report sampler_clock_low_ps])}]
        set crossing_lag [expr {max($crossing_lag, [figure_of $report clock_lag_ps])}]
    }

    foreach line [split [string trimright $sweep] "\n"] {
        if {[regexp {^(min_pulse_ps|sampler_clock_low_ps|clock_lag_ps) =} $line]} {
            continue
        }
        append text "$line\n"
    }
    append text [format "min_pulse_ps = %.6g\n" [expr {min($pulse, $crossing_pulse)}]]
    append text [format "sampler_clock_low_ps = %.6g\n" [expr {min($low, $crossing_low)}]]
    append text [format "clock_lag_ps = %.6g\n" [expr {max($lag, $crossing_lag)}]]
    append text [format "sweep_min_pulse_ps = %.6g\ncrossing_min_pulse_ps = %.6g\n" $pulse $crossing_pulse]
    append text [format "sweep_clock_low_ps = %.6g\ncrossing_clock_low_ps = %.6g\n" $low $crossing_low]
    append text [format "sweep_clock_lag_ps = %.6g\ncrossing_clock_lag_ps = %.6g\n" $lag $crossing_lag]
    append text [format "sweep_seconds = %.1f\nsweep_cpu_seconds = %.1f\ncrossing_cpu_seconds = %.1f\n" \
        $sweep_seconds $sweep_cpu $crossing_cpu]
    append text [format "sim_seconds = %.1f\n" [expr {([clock milliseconds] - $started) / 1000.0}]]
    append text "[cpu_seconds_line]\n"
    write_text [file join $dir pi.log] $text
    return $text
}

proc figure_of {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![finite_number $value]} {
        error "no figure $name in the output"
    }
    return $value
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

if {[catch {puts -nonewline [pi_bench $dir $header $netlist]} message]} {
    puts [cpu_seconds_line]
    puts stderr $message
    exit 1
}
