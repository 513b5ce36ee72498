#!/usr/bin/env tclsh
# pi bench: clk_receiver and both interpolators stepped through all 64 codes

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench/spice_run.tcl]

# Settling per code, in 1 ns clock periods. The report measures the last two periods.
set periods_per_step 4
set settle_ns 15
set edge_ns 0.05
set period_ns 1.0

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

# One PWL per control bit; levels change at the start of each step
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

set vdd [header_vdd $header]
set steps [schedule 16]
set step_ns [expr {$periods_per_step * $period_ns}]
set stop_ns [expr {$settle_ns + [llength $steps] * $step_ns}]

# schedule for the report
set handle [open pi_schedule.txt w]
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

# control pins of one interpolator, in the port order of kudra_clocks
proc pins {prefix} {
    set names [list "${prefix}_POL\[1\]" "${prefix}_POL\[0\]"]
    for {set bit 15} {$bit >= 0} {incr bit -1} {
        lappend names "${prefix}_WT\[$bit\]"
    }
    return $names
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

set controls {}
foreach {prefix column} {PID 2 PIE 3} {
    foreach name [pins $prefix] {
        set values {}
        foreach step $steps {
            lappend values [pin_level $name [lindex $step $column]]
        }
        set source v[string tolower [string map {\[ "" \] ""} $name]]
        lappend controls [control_source $source $name $values $vdd $step_ns $settle_ns $edge_ns]
    }
}

set deck [open pi_bench.sp w]
puts $deck "* pi bench: clock receiver and both interpolators stepped through 64 codes"
puts $deck ".include \"$header\""
puts $deck ".include \"$netlist\""
puts $deck ".include \"[file join $root spice/kudra_clocks.sp]\""
puts $deck "
vdd_clocks vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}

* reference current into a unit mirror for VBN
iref vdd_load vbn 50u
xref vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* bench clocks: 50 ohm, 60 ps 20-80 % edges (100 ps full ramp)
vcki cki_src 0 pulse(0 {vdd} 0 100p 100p 400p 1n)
vckib ckib_src 0 pulse(0 {vdd} 500p 100p 100p 400p 1n)
vckq ckq_src 0 pulse(0 {vdd} 250p 100p 100p 400p 1n)
vckqb ckqb_src 0 pulse(0 {vdd} 750p 100p 100p 400p 1n)
rcki cki_src cki 50
rckib ckib_src ckib 50
rckq ckq_src ckq 50
rckqb ckqb_src ckqb 50

xclocks cki ckib ckq ckqb vbn [join [concat [pins PID] [pins PIE]] " "]
+ dsck dsckb dlck dlckb esck esckb elck elckb vdd 0 kudra_clocks
"
puts $deck "* interpolator codes"
puts $deck [join $controls "\n"]
puts $deck "
* samplers as in the lane: half 0 on the true clocks, half 1 on the complements
vinp inp 0 0.855
vinn inn 0 0.845
xhalf0 inp inn dsck esck 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d0 d0b e0 e0b vdd_load 0 sampler_pair
xhalf1 inp inn dsckb esckb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d1 d1b e1 e1b vdd_load 0 sampler_pair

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
tran 2p ${stop_ns}n 0 20p
if length(time) < 10
  echo \"error: transient did not run\"
  quit 1
end
meas tran i_clocks avg i(vdd_clocks) from=${settle_ns}n to=${stop_ns}n
print i_clocks
wrdata pi_waves.txt v(cki) v(dsck) v(dsckb) v(esck) v(esckb) v(dlck) v(dlckb) v(elck) v(elckb)
quit 0
.endc
.end"
close $deck

set clock_start [clock milliseconds]
set log [run_ngspice pi_bench.sp pi_bench.log]
set seconds [expr {([clock milliseconds] - $clock_start) / 1000.0}]
if {![regexp -line {i_clocks\s*=\s*([-0-9.eE+]+)} $log -> current]} {
    puts stderr "no supply current in [pwd]/pi_bench.log"
    exit 1
}

set python [python_exe]
if {[catch {exec $python -m kudra.pi_report --waves pi_waves.txt --schedule pi_schedule.txt \
        --vdd $vdd --delays pi_delays.txt 2>@ stderr} report]} {
    puts stderr "pi_report failed: $report"
    exit 1
}
puts $report
puts [format "current_ma = %.4f" [expr {-1000.0 * $current}]]
puts [format "sim_seconds = %.1f" $seconds]
