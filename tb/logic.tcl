#!/usr/bin/env tclsh
# Logic testbenches in Icarus Verilog
# Usage: tclsh tb/logic.tcl startup TABLE OUTDIR EDGE_OFFSET | track TABLE OUTDIR PPM EDGE_OFFSET
#        | sequence FROM TO OUTDIR | jitter | lint | all ?CASES? | figures
#        | eyescan OUTDIR TABLE ?TABLE ...? | training TABLE OUTDIR | cases OUTDIR NAME ?NAME ...?
# all and figures run the cases side by side, at most KUDRA_LOGIC_JOBS at a time (4 unless set)

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build work logic]
source [file join $root bench spare_cores.tcl]
source [file join $root bench cpu_time.tcl]

proc usage {} {
    puts stderr "usage: tclsh tb/logic.tcl startup TABLE OUTDIR EDGE_OFFSET | track TABLE OUTDIR PPM EDGE_OFFSET | sequence FROM TO OUTDIR | jitter | lint | all ?CASES? | figures | eyescan OUTDIR TABLE ?TABLE ...? | training TABLE OUTDIR | cases OUTDIR NAME ?NAME ...?"
    exit 2
}

proc rtl_files {} {
    global root
    set rtl [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    if {[llength $rtl] == 0} {
        error "no RTL in [file join $root rtl]"
    }
    return $rtl
}

proc sources {bench} {
    global root
    set files [list [file join $root tb tb_kudra_pkg.sv] [file join $root tb tb_slew_monitor.sv]]
    lappend files {*}[rtl_files] [file join $root tb $bench.sv]
    foreach file $files {
        if {![file exists $file]} {
            error "missing source $file"
        }
    }
    return $files
}

# Runs a command and returns {exit_code output}; a missing tool is an error
proc run_command {args} {
    if {[auto_execok [lindex $args 0]] eq ""} {
        error "[lindex $args 0] is not on PATH"
    }
    set code 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code 1
        }
    }
    return [list $code $output]
}

proc compile {bench directory} {
    file mkdir $directory
    set image [file join $directory $bench.vvp]
    lassign [run_command iverilog -g2012 -o $image {*}[sources $bench]] code output
    if {$code != 0 || ![file exists $image]} {
        error "iverilog failed on $bench:\n$output"
    }
    return $image
}

# Figures are "name = value" lines; the last "N passed, M failed" line is the verdict
proc summarize {output} {
    set figures {}
    set verdict {}
    foreach line [split $output "\n"] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^(\d+) passed, (\d+) failed$} $line -> passed failed]} {
            set verdict [list $passed $failed]
        }
    }
    return [list $figures $verdict]
}

proc write_log {path output} {
    set channel [open $path w]
    puts $channel $output
    close $channel
}

# Returns {ok figures output}; ok needs exit code 0, a verdict line and no failed check
proc run_bench {image directory name plusargs} {
    lassign [run_command vvp -n $image {*}$plusargs] code output
    write_log [file join $directory $name.log] $output
    lassign [summarize $output] figures verdict
    set ok [expr {$code == 0 && [llength $verdict] == 2 && [lindex $verdict 1] == 0}]
    return [list $ok $figures $output]
}

proc print_figures {figures {names {}}} {
    if {[llength $names] == 0} {
        set names [dict keys $figures]
    }
    foreach name $names {
        if {[dict exists $figures $name]} {
            puts "$name = [dict get $figures $name]"
        }
    }
}

proc show_failures {output} {
    foreach line [split $output "\n"] {
        if {[string match "FAIL*" $line] || [string match "*ERROR*" $line]} {
            puts stderr $line
        }
    }
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name in the bench output"
    }
    return [dict get $figures $name]
}

# Version-2 loop table: returns a dict, or an error naming the file, line and record
proc read_table {path} {
    if {[catch {open $path r} channel]} {
        error "cannot open table $path"
    }
    set text [read $channel]
    close $channel

    set samplers {D0 E0 D1 E1}
    set table [dict create]
    set number 0
    set version_seen 0
    foreach line [split $text "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        set record [lindex $fields 0]
        set where "$path line $number"
        if {!$version_seen} {
            if {$fields ne {kudra_table 2}} {
                error "$where: expected \"kudra_table 2\" first, found \"[string range $line 0 40]\""
            }
            set version_seen 1
            continue
        }
        switch -- $record {
            corner {
                if {[llength $fields] != 2} {
                    error "$where: corner needs one name"
                }
                set key corner
                set value [lindex $fields 1]
            }
            lsb_mv - offset_mv {
                if {[llength $fields] != 5} {
                    error "$where: $record needs four values (D0 E0 D1 E1)"
                }
                foreach value [lrange $fields 1 end] {
                    if {![string is double -strict $value]} {
                        error "$where: $record value \"$value\" is not a number"
                    }
                    if {$record eq "lsb_mv" && $value <= 0} {
                        error "$where: lsb_mv value $value must be positive"
                    }
                }
                set key $record
                set value [lrange $fields 1 end]
            }
            cal_leak - noise_mv {
                if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
                    error "$where: $record needs one number"
                }
                set value [lindex $fields 1]
                if {$value < 0 || ($record eq "cal_leak" && $value > 1)} {
                    error "$where: $record value $value out of range"
                }
                set key $record
            }
            prbs - alt {
                set expected [expr {$record eq "prbs" ? 127 : 1}]
                if {[llength $fields] != 3 + $expected} {
                    error "$where: $record row holds [expr {[llength $fields] - 3}] values, expected $expected"
                }
                lassign $fields -> sampler code
                if {[lsearch -exact $samplers $sampler] < 0} {
                    error "$where: unknown sampler $sampler"
                }
                if {![string is integer -strict $code] || $code < 0 || $code > 63} {
                    error "$where: code $code out of 0..63"
                }
                set value [lrange $fields 3 end]
                foreach item $value {
                    if {![string is integer -strict $item]} {
                        error "$where: $record value \"$item\" is not an integer"
                    }
                }
                set key [list $record $sampler [expr {$code}]]
            }
            default {
                error "$where: unknown record \"$record\""
            }
        }
        if {[dict exists $table $key]} {
            error "$where: [join $key { }] given twice"
        }
        dict set table $key $value
    }

    if {!$version_seen} {
        error "$path holds no records"
    }
    foreach key {corner lsb_mv offset_mv cal_leak noise_mv} {
        if {![dict exists $table $key]} {
            error "$path: missing record $key"
        }
    }
    foreach record {prbs alt} {
        foreach sampler $samplers {
            for {set code 0} {$code < 64} {incr code} {
                if {![dict exists $table [list $record $sampler $code]]} {
                    error "$path: missing $record row $sampler $code"
                }
            }
        }
    }
    return $table
}

# Numbers for tb_logic, in the order it reads them
proc write_bench_table {table path} {
    set channel [open $path w]
    foreach lsb [dict get $table lsb_mv] offset [dict get $table offset_mv] {
        puts $channel "$lsb $offset"
    }
    puts $channel "[dict get $table cal_leak] [dict get $table noise_mv]"
    foreach record {prbs alt} {
        foreach sampler {D0 E0 D1 E1} {
            for {set code 0} {$code < 64} {incr code} {
                puts $channel [dict get $table [list $record $sampler $code]]
            }
        }
    }
    close $channel
}

# tb_logic, compiled once for each folder
proc logic_image {directory} {
    global images
    set directory [file normalize $directory]
    if {![info exists images($directory)]} {
        set images($directory) [compile tb_logic $directory]
    }
    return $images($directory)
}

proc check_code {name value} {
    if {![string is integer -strict $value] || $value < 0 || $value > 63} {
        error "$name must be an integer from 0 to 63, got \"$value\""
    }
}

# Start-up on a table: CAL with the table's leak while PRBS7 plays, seeded
# noise, the table's offsets, through lock and the PRBS check.
# Returns {ok figures output table}.
proc startup {table directory edge_offset {plusargs {}}} {
    check_code "the edge offset" $edge_offset
    set directory [file normalize $directory]
    file mkdir $directory
    set data [read_table [file normalize $table]]
    set bench [file join $directory bench_table.txt]
    write_bench_table $data $bench
    set name [expr {[dict exists $plusargs name] ? [dict get $plusargs name] : "startup"}]
    set arguments [list +case=startup +bench=$bench +edge_offset=$edge_offset]
    if {[dict exists $plusargs args]} {
        lappend arguments {*}[dict get $plusargs args]
    }
    lassign [run_bench [logic_image $directory] $directory $name $arguments] ok figures output
    return [list $ok $figures $output $data]
}

set startup_names {locked state data_code edge_code edge_offset pid_pol pid_wt pie_pol pie_wt
    trim_d0 trim_e0 trim_d1 trim_e1 cal_flags residual_d0_mv residual_e0_mv residual_d1_mv residual_e1_mv
    prbs_bits prbs_errors startup_cycles status_word}
set track_names {tracking_ppm locked prbs_errors dither_codes_pp lag_codes phase_error_rms_codes track_cycles}

proc startup_mode {table directory edge_offset} {
    global startup_names
    lassign [startup $table $directory $edge_offset] ok figures output
    print_figures $figures $startup_names
    if {!$ok} {
        show_failures $output
        puts stderr "logic: start-up on $table did not reach lock and the PRBS check (log in $directory)"
    }
    return $ok
}

proc track_mode {table directory ppm edge_offset} {
    global track_names
    if {![string is double -strict $ppm] || abs($ppm) > 1000} {
        error "PPM must be a number within +-1000, got \"$ppm\""
    }
    lassign [startup $table $directory $edge_offset [dict create name track args [list +ppm=$ppm]]] \
        ok figures output
    print_figures $figures $track_names
    if {!$ok} {
        show_failures $output
        puts stderr "logic: tracking $ppm ppm on $table failed (log in $directory)"
    }
    return $ok
}

# Control states of the product slew limiter between two codes, for the lane deck
proc sequence {from to directory} {
    set directory [file normalize $directory]
    set image [compile tb_slew_sequence $directory]
    lassign [run_command vvp -n $image +from=$from +to=$to] code output
    write_log [file join $directory tb_slew_sequence.log] $output
    set states [regexp -all -inline -line {^state \d+ pol=[01]{2} wt=[01]{16}$} $output]
    if {$code != 0 || ![regexp -line {^states = (\d+)$} $output -> count] || $count != [llength $states]} {
        error "the slew sequence from $from to $to failed:\n$output"
    }
    return $states
}

# Verilator lint and a Yosys synthesis of kudra_logic
proc lint {} {
    global work
    set rtl [rtl_files]
    file mkdir $work
    lassign [run_command verilator --lint-only -Wall --top-module kudra_logic {*}$rtl] code output
    write_log [file join $work lint.log] $output
    set lint_ok [expr {$code == 0}]
    if {!$lint_ok} {
        puts stderr $output
    }
    set script "read_slang [join $rtl { }] --top kudra_logic; synth -top kudra_logic; check -assert"
    lassign [run_command yosys -q -l [file join $work synth.log] -p $script] code output
    set synth_ok [expr {$code == 0}]
    if {!$synth_ok} {
        puts stderr $output
    }
    puts "lint_clean = $lint_ok"
    puts "synthesis_clean = $synth_ok"
    return [expr {$lint_ok && $synth_ok}]
}

proc jitter {} {
    global work
    set directory [file join $work jitter]
    set image [compile tb_jitter $directory]
    lassign [run_bench $image $directory tb_jitter {}] ok figures output
    print_figures $figures
    if {!$ok} {
        show_failures $output
    }
    return $ok
}

# Bench cases

set corners {tt_1v20_27c ss_1v14_105c ff_1v26_m5c}
set case_filter *
set case_count 0
set failure_count 0
set misses {}
set unknown_total {}

# The parent lists the cases (mode list) and runs each in a child process
# (mode child) that runs only the cases it was given.
set case_mode list
set case_names {}
set case_selection {}

proc corner_table {corner} {
    global root
    set path [file join $root tests cases logic table_$corner.txt]
    if {![file exists $path]} {
        error "no loop table for $corner ($path)"
    }
    return $path
}

proc record {name ok} {
    global case_count failure_count misses
    incr case_count
    if {$ok} {
        puts "case $name: passed"
    } else {
        incr failure_count
        lappend misses $name
        puts "case $name: failed"
    }
}

# Runs a case body that returns 1 or 0; an error inside fails the case.
# Listing only notes the name. A child marks where each case's output begins
# and ends on both streams, with the case's unknown outputs and flag state.
proc run_case {name body} {
    global case_filter case_mode case_names unknown_total flagged_everywhere
    if {![string match $case_filter $name]} {
        return
    }
    if {$case_mode eq "list"} {
        lappend case_names $name
        return
    }
    if {![case_runs $name]} {
        return
    }
    set unknown_total {}
    set flagged_everywhere 1
    puts "kudra_case_begin $name"
    puts stderr "kudra_case_begin $name"
    if {[catch {uplevel 1 $body} result]} {
        puts stderr "logic: case $name: $result"
        record $name 0
    } else {
        record $name [expr {$result ? 1 : 0}]
    }
    puts "kudra_case_end $name [expr {$unknown_total eq "" ? "-" : $unknown_total}] $flagged_everywhere"
    puts stderr "kudra_case_end $name"
    flush stdout
    flush stderr
}

# Whether this process runs the named case's body
proc case_runs {name} {
    global case_filter case_mode case_selection
    return [expr {$case_mode eq "child" && [string match $case_filter $name] &&
                  [lsearch -exact $case_selection $name] >= 0}]
}

proc note_unknowns {figures} {
    global unknown_total
    if {[dict exists $figures unknown_outputs]} {
        if {$unknown_total eq ""} {
            set unknown_total 0
        }
        incr unknown_total [dict get $figures unknown_outputs]
    }
}

proc complain {condition message} {
    if {!$condition} {
        puts stderr "logic: $message"
    }
    return $condition
}

# One tb_logic run on a table; returns {ok figures}
proc bench_run {table directory name arguments {edge_offset 16}} {
    lassign [startup $table $directory $edge_offset [dict create name $name args $arguments]] ok figures output
    note_unknowns $figures
    if {!$ok} {
        show_failures $output
    }
    return [list $ok $figures]
}

proc other_case {table directory name arguments} {
    set directory [file normalize $directory]
    file mkdir $directory
    set bench [file join $directory bench_table.txt]
    write_bench_table [read_table $table] $bench
    lassign [run_bench [logic_image $directory] $directory $name [list +bench=$bench {*}$arguments]] ok figures output
    note_unknowns $figures
    if {!$ok} {
        show_failures $output
    }
    return [list $ok $figures]
}

proc residuals {figures} {
    set values {}
    foreach sampler {d0 e0 d1 e1} {
        lappend values [figure $figures residual_${sampler}_mv]
    }
    return $values
}

# Start-up through lock and the PRBS check
proc case_startup {table directory} {
    lassign [bench_run $table $directory startup {}] ok figures
    print_figures $figures {data_code edge_code cal_flags calibrate_cycles startup_cycles prbs_bits prbs_errors}
    return [expr {$ok && [figure $figures locked] == 1 && [figure $figures prbs_errors] == 0 &&
                  [figure $figures prbs_bits] > 0}]
}

proc case_track {table directory ppm} {
    lassign [bench_run $table $directory track [list +ppm=$ppm]] ok figures
    foreach name {dither_codes_pp lag_codes phase_error_rms_codes prbs_errors} {
        puts "track_[expr {$ppm < 0 ? "minus" : "plus"}]_[expr {abs(int($ppm))}]ppm_$name = [figure $figures $name]"
    }
    return [expr {$ok && [figure $figures locked] == 1 && [figure $figures prbs_errors] == 0 &&
                  abs([figure $figures lag_codes]) < 1.0 && [figure $figures dither_codes_pp] < 4.0}]
}

# Tracking on a table whose rising-edge votes balance at data code 8.5: the
# bench must find that ideal phase, and the code must move by the whole drift
# (1280 codes at 200 ppm over 10000 words)
proc case_known_track {directory ppm} {
    global root
    file mkdir $directory
    set table [file join $directory synthetic_delay15.txt]
    lassign [run_command tclsh [file join $root tests cases synthetic_table.tcl] $table -delay 15] code output
    if {$code != 0} {
        error "table generator failed:\n$output"
    }
    lassign [bench_run $table $directory track [list +ppm=$ppm]] ok figures
    set reference [expr {fmod(fmod([figure $figures reference_position_codes], 64.0) + 64.0, 64.0)}]
    set drift [figure $figures drift_codes]
    set expected [expr {$ppm * 1e-6 * 64 * 10 * 10000}]
    puts "known_track_${ppm}ppm_reference_position_codes = $reference"
    puts "known_track_${ppm}ppm_code_travel_codes = [figure $figures code_travel_codes]"
    return [complain [expr {$ok && $reference > 8.4 && $reference < 8.6 && abs($drift - $expected) < 1.0 &&
                            abs([figure $figures lag_codes]) < 0.5}] \
        "known-answer tracking at $ppm ppm: reference $reference, drift $drift against $expected"]
}

# Calibration with and without the table's leak, the far end PPM off frequency
# from the start: the residuals may differ by one trim step at most
proc case_leak {table directory pattern {ppm 0}} {
    set arguments [list +stop_state=5]
    set name leak_$pattern
    if {$pattern eq "1010"} {
        lappend arguments +cal_alternating
    }
    if {$ppm != 0} {
        lappend arguments +far_ppm=$ppm
        append name _[expr {$ppm < 0 ? "minus" : "plus"}]_[expr {abs(int($ppm))}]ppm
    }
    lassign [bench_run $table [file join $directory leak] leak $arguments] ok_leak with_leak
    lassign [bench_run $table [file join $directory no_leak] no_leak [list {*}$arguments +leak_scale=0]] ok_clean without_leak
    set lsb [dict get [read_table $table] lsb_mv]
    set ok [expr {$ok_leak && $ok_clean && [figure $with_leak cal_flags] eq "0000" &&
                  [figure $without_leak cal_flags] eq "0000"}]
    set worst 0.0
    foreach a [residuals $with_leak] b [residuals $without_leak] step $lsb {
        set steps [expr {abs($a - $b) / $step}]
        if {$steps > $worst} {
            set worst $steps
        }
    }
    puts "${name}_residuals_mv = [join [residuals $with_leak] ,]"
    puts "${name}_reference_residuals_mv = [join [residuals $without_leak] ,]"
    puts "${name}_shift_steps = [format %.3f $worst]"
    return [complain [expr {$ok && $worst <= 1.0}] "leak case $name: shift of $worst steps, flags [figure $with_leak cal_flags]"]
}

# An offset beyond the trim's reach on D1, then CAL stuck low: flagged, zero trims, no hang
set flagged_everywhere 1
proc case_calibration_failure {table directory corner} {
    global flagged_everywhere
    # not flagged until both runs have shown their flags, so an error on the way counts against it
    set flagged_before $flagged_everywhere
    set flagged_everywhere 0
    set data [read_table $table]
    set lsb [lindex [dict get $data lsb_mv] 2]
    set offset [lindex [dict get $data offset_mv] 2]
    set beyond [expr {1.5 * 63 * $lsb - $offset}]

    lassign [bench_run $table [file join $directory reach] reach [list +stop_state=6 +mismatch_d1=$beyond]] ok_reach reach
    lassign [bench_run $table [file join $directory stuck] stuck [list +stop_state=6 +cal_stuck]] ok_stuck stuck
    puts "calibration_failure_${corner}_reach_flags = [figure $reach cal_flags]"
    puts "calibration_failure_${corner}_stuck_flags = [figure $stuck cal_flags]"

    set reach_ok [expr {$ok_reach && [figure $reach cal_flags] eq "0100" && [figure $reach trim_d1] == 0}]
    foreach value [residuals $reach] sampler {d0 e0 d1 e1} {
        if {$sampler ne "d1" && abs($value) > 12.0} {
            set reach_ok 0
        }
    }
    set stuck_ok [expr {$ok_stuck && [figure $stuck cal_flags] eq "1111"}]
    foreach sampler {d0 e0 d1 e1} {
        if {[figure $stuck trim_$sampler] != 0} {
            set stuck_ok 0
        }
    }
    if {$reach_ok && $stuck_ok} {
        set flagged_everywhere $flagged_before
    }
    return [complain [expr {$reach_ok && $stuck_ok}] "calibration failure at $corner: reach [figure $reach cal_flags], stuck [figure $stuck cal_flags]"]
}

# Samples of the sampler bench's mismatch run: {sample offset_data offset_edge lsb_data lsb_edge} each
proc read_mismatch {path} {
    if {[catch {open $path r} channel]} {
        error "cannot open mismatch offsets $path"
    }
    set samples {}
    set number 0
    foreach line [split [read $channel] "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $fields] != 5} {
            close $channel
            error "$path line $number: expected <sample> <offset_data_mv> <offset_edge_mv> <lsb_data_mv> <lsb_edge_mv>"
        }
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value]} {
                close $channel
                error "$path line $number: \"$value\" is not a number"
            }
        }
        lappend samples $fields
    }
    close $channel
    if {[llength $samples] < 2} {
        error "$path holds [llength $samples] samples, expected at least 2"
    }
    return $samples
}

# Half 0 takes the pair with the largest data offset, half 1 the pair with the
# largest edge offset among the others, so the worst offsets of the run meet calibration
proc case_mismatch {table directory corner} {
    global root
    set samples [read_mismatch [file join $root tests cases sampler mismatch_$corner.txt]]
    set worst_data [lindex [lsort -real -decreasing -command {apply {{a b} {
        expr {abs([lindex $a 1]) < abs([lindex $b 1]) ? -1 : abs([lindex $a 1]) > abs([lindex $b 1])}
    }}} $samples] 0]
    set others [lsearch -all -inline -not -exact $samples $worst_data]
    set worst_edge [lindex [lsort -decreasing -command {apply {{a b} {
        expr {abs([lindex $a 2]) < abs([lindex $b 2]) ? -1 : abs([lindex $a 2]) > abs([lindex $b 2])}
    }}} $others] 0]
    set nominal [dict get [read_table $table] offset_mv]
    lassign $worst_data first d0 e0 lsb_d0 lsb_e0
    lassign $worst_edge second d1 e1 lsb_d1 lsb_e1
    set offsets [list $d0 $e0 $d1 $e1]
    set arguments [list +stop_state=5]
    foreach sampler {d0 e0 d1 e1} value $offsets base $nominal lsb [list $lsb_d0 $lsb_e0 $lsb_d1 $lsb_e1] {
        lappend arguments +mismatch_$sampler=[expr {$value - $base}] +lsb_$sampler=$lsb
    }
    lassign [bench_run $table $directory mismatch $arguments] ok figures
    puts "mismatch_${corner}_samples = $first,$second"
    puts "mismatch_${corner}_offsets_mv = [join $offsets ,]"
    puts "mismatch_${corner}_residuals_mv = [join [residuals $figures] ,]"
    set ok [expr {$ok && [figure $figures cal_flags] eq "0000"}]
    foreach value [residuals $figures] {
        if {abs($value) > 12.0} {
            set ok 0
        }
    }
    return $ok
}

# A table with a known lock code and known offsets
proc case_known {delay low high directory} {
    global root
    file mkdir $directory
    set table [file join $directory synthetic_delay$delay.txt]
    lassign [run_command tclsh [file join $root tests cases synthetic_table.tcl] $table -delay $delay] code output
    if {$code != 0} {
        error "table generator failed:\n$output"
    }
    lassign [bench_run $table $directory startup {}] ok figures
    set data [read_table $table]
    set code [figure $figures data_code]
    puts "synthetic_delay${delay}_data_code = $code"
    set ok [expr {$ok && $code >= $low && $code <= $high}]
    foreach sampler {d0 e0 d1 e1} lsb [dict get $data lsb_mv] offset [dict get $data offset_mv] {
        if {abs([figure $figures trim_$sampler] + $offset / $lsb) > 1.0} {
            set ok 0
        }
    }
    return [complain $ok "known-answer table with delay $delay: code $code, trims [figure $figures trim_d0] [figure $figures trim_e0] [figure $figures trim_d1] [figure $figures trim_e1]"]
}

# A broken table must stop the startup mode with its message
proc case_refused {table message directory} {
    global root
    lassign [run_command tclsh [file join $root tb logic.tcl] startup $table $directory 16] code output
    return [complain [expr {$code != 0 && [string first $message $output] >= 0}] \
        "table [file tail $table] was not refused with \"$message\": $output"]
}

# Copy of a table with the lines matching PATTERN changed by SCRIPT (on $line), or dropped when SCRIPT is empty
proc variant {source directory name pattern script} {
    set lines [split [string trimright [read_text $source] "\n"] "\n"]
    set path [file join $directory $name.txt]
    set channel [open $path w]
    set found 0
    foreach line $lines {
        if {[regexp $pattern $line]} {
            incr found
            if {$script eq ""} {
                continue
            }
            set line [eval $script]
        }
        puts $channel $line
    }
    close $channel
    if {!$found} {
        error "no line matches $pattern in $source"
    }
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Model's opening at every code, from python -m kudra.eyescan reference
proc read_reference {path} {
    if {[catch {open $path r} channel]} {
        error "cannot open eye scan reference $path"
    }
    set text [read $channel]
    close $channel
    set reference [dict create]
    set version_seen 0
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        set where "$path line $number"
        if {!$version_seen} {
            if {$fields ne {kudra_eyescan_reference 1}} {
                error "$where: expected \"kudra_eyescan_reference 1\" first"
            }
            set version_seen 1
            continue
        }
        set record [lindex $fields 0]
        switch -- $record {
            corner {
                dict set reference corner [lindex $fields 1]
            }
            bits_per_point - hold_words - error_rate - trim_centre_ratio - pulse_misfit_mv {
                set value [lindex $fields 1]
                if {[llength $fields] != 2 || ![string is double -strict $value] || $value <= 0} {
                    error "$where: $record needs one positive number"
                }
                dict set reference $record $value
            }
            trims {
                if {[llength $fields] != 5} {
                    error "$where: trims needs four values"
                }
                foreach value [lrange $fields 1 end] {
                    if {![string is integer -strict $value]} {
                        error "$where: trim \"$value\" is not an integer"
                    }
                }
                dict set reference trims [lrange $fields 1 end]
            }
            code {
                set code [lindex $fields 1]
                if {![string is integer -strict $code] || $code < 0 || $code > 63} {
                    error "$where: code \"$code\" out of 0..63"
                }
                if {[lrange $fields 2 end] eq "closed"} {
                    dict set reference code $code closed
                    continue
                }
                if {[llength $fields] != 7} {
                    error "$where: code $code needs left, right, bottom, top and height"
                }
                foreach value [lrange $fields 2 end] {
                    if {$value ne "unreached" && ![string is double -strict $value]} {
                        error "$where: \"$value\" is neither a number nor unreached"
                    }
                }
                dict set reference code $code [lrange $fields 2 5]
            }
            default {
                error "$where: unknown record \"$record\""
            }
        }
    }
    if {!$version_seen} {
        error "$path holds no records"
    }
    foreach key {corner bits_per_point hold_words error_rate trim_centre_ratio trims} {
        if {![dict exists $reference $key]} {
            error "$path: missing record $key"
        }
    }
    for {set code 0} {$code < 64} {incr code} {
        if {![dict exists $reference code $code]} {
            error "$path: missing code $code"
        }
    }
    return $reference
}

# Points of scan NAME in a tb_logic log: {phase threshold errors unreached code} each
proc scan_points {output name} {
    set points {}
    foreach line [split $output "\n"] {
        if {![string match "scan_point *" $line]} {
            continue
        }
        if {![regexp {^scan_point (\S+) (-?\d+) (-?\d+) (\d+) ([01]) (\d+)$} $line -> scan phase threshold errors unreached code]} {
            error "garbled scan point \"$line\""
        }
        if {$scan eq $name} {
            lappend points [list $phase $threshold $errors $unreached $code]
        }
    }
    if {[llength $points] == 0} {
        error "no points of scan $name"
    }
    return $points
}

# Edges of the error-free run nearest to CENTRE along one line: {low low_reached high high_reached}.
# Points at one position merge, errored or unreached if any is. An edge lies half way between the last
# error-free and the next errored position; a run that meets an unreached point or the line's end has
# no edge there and is reported unreached at its last error-free position.
proc scan_line_edges {points centre} {
    set merged [dict create]
    foreach point $points {
        lassign $point position errors unreached
        if {![string is double -strict $position] || ![string is integer -strict $errors] || $errors < 0 ||
            ($unreached ne "0" && $unreached ne "1")} {
            error "garbled scan line point \"$point\""
        }
        set key [expr {double($position)}]
        set bad [expr {$errors > 0}]
        if {[dict exists $merged $key]} {
            lassign [dict get $merged $key] old_bad old_unreached
            dict set merged $key [list [expr {$bad || $old_bad}] [expr {$unreached || $old_unreached}]]
        } else {
            dict set merged $key [list $bad $unreached]
        }
    }
    set places [lsort -real [dict keys $merged]]
    if {[llength $places] < 2} {
        error "a scan line needs at least two positions"
    }
    set middle -1
    set index 0
    foreach place $places {
        lassign [dict get $merged $place] bad unreached
        if {!$bad && !$unreached && ($middle < 0 || abs($place - $centre) < abs([lindex $places $middle] - $centre))} {
            set middle $index
        }
        incr index
    }
    if {$middle < 0} {
        error "the eye is closed on this line"
    }
    set result {}
    foreach direction {-1 1} {
        set inside $middle
        while 1 {
            set next [expr {$inside + $direction}]
            if {$next < 0 || $next >= [llength $places]} {
                lappend result [lindex $places $inside] 0
                break
            }
            lassign [dict get $merged [lindex $places $next]] bad unreached
            if {$unreached} {
                lappend result [lindex $places $inside] 0
                break
            }
            if {$bad} {
                lappend result [expr {0.5 * ([lindex $places $inside] + [lindex $places $next])}] 1
                break
            }
            set inside $next
        }
    }
    return $result
}

proc wrap_near {code reference} {
    return [expr {$reference + fmod(fmod($code - $reference + 32.0, 64.0) + 64.0, 64.0) - 32.0}]
}

proc median {values} {
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

# Threshold of a data sampler at a trim, on the measured trim transfer
proc trim_threshold_mv {offset lsb ratio trim} {
    return [expr {$offset + $lsb * $trim * ($ratio + (1.0 - $ratio) * abs($trim) / 63.0)}]
}

# Scan runs two at a time, each a vvp on its own thread. JOBS is a list of
# {key table directory name arguments}; results land in scan_results(key).
proc scan_pool {jobs {width 2}} {
    global scan_results scan_pending scan_done
    set queue {}
    foreach job $jobs {
        lassign $job key table directory name arguments
        set directory [file normalize $directory]
        file mkdir $directory
        set bench [file join $directory bench_table.txt]
        write_bench_table [read_table $table] $bench
        set image [logic_image $directory]
        lappend queue [list $key $directory $name [list vvp -n $image +case=scan +bench=$bench {*}$arguments]]
    }
    set scan_pending 0
    set running 0
    while {[llength $queue] > 0 || $scan_pending > 0} {
        while {$scan_pending < $width && [llength $queue] > 0} {
            set queue [lassign $queue job]
            lassign $job key directory name command
            set channel [open |[list {*}$command 2>@1] r]
            fconfigure $channel -blocking 0
            set scan_done($channel) {}
            fileevent $channel readable [list scan_pool_read $channel $key $directory $name]
            incr scan_pending
        }
        vwait scan_pending
    }
}

proc scan_pool_read {channel key directory name} {
    global scan_results scan_pending scan_done
    append scan_done($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set code 1
    }
    set output [string trimright $scan_done($channel) "\n"]
    unset scan_done($channel)
    write_log [file join $directory $name.log] $output
    lassign [summarize $output] figures verdict
    set ok [expr {$code == 0 && [llength $verdict] == 2 && [lindex $verdict 1] == 0}]
    set scan_results($key) [list $ok $figures $output]
    incr scan_pending -1
}

proc opening_job {corner directory} {
    global root
    set reference [read_reference [file join $root tests cases eyescan reference_$corner.txt]]
    set arguments [list +hold_words=[expr {int([dict get $reference hold_words])}] +relock_words=32 \
        +trim_centre_ratio=[dict get $reference trim_centre_ratio] +scan_a=-18,1,37,0,1,1 +scan_b=0,1,1,-72,3,49]
    return [list opening_$corner [corner_table $corner] $directory scan $arguments]
}

proc tracking_job {corner directory} {
    set arguments [list +ppm=200 +settle_words=4000 +hold_words=256 +relock_words=32 \
        +scan_a=-12,4,7,0,1,1 +scan_b=0,1,1,-24,24,3]
    return [list tracking_$corner [corner_table $corner] $directory scan_tracking $arguments]
}

proc scan_results_of {key} {
    global scan_results
    lassign $scan_results($key) ok figures output
    note_unknowns $figures
    if {!$ok} {
        show_failures $output
    }
    return [list $ok $figures $output]
}

# One scan run on a corner's table; the three opening cases read the same run
proc eyescan_run {corner directory} {
    global root eyescan_runs
    if {[info exists eyescan_runs($corner)]} {
        return $eyescan_runs($corner)
    }
    set reference [read_reference [file join $root tests cases eyescan reference_$corner.txt]]
    global scan_results
    if {![info exists scan_results(opening_$corner)]} {
        scan_pool [list [opening_job $corner $directory]]
    }
    lassign [scan_results_of opening_$corner] ok figures output
    set eyescan_runs($corner) [list $ok $figures $output $reference]
    return $eyescan_runs($corner)
}

# Scan edges against the model's at the same error rate. The tolerance of a horizontal edge is one
# code, half the scan step and half a code for the loop's whole-code interpolator; a vertical edge
# may move by half the scan step of three codes and one code more.
proc case_eyescan_opening {corner directory} {
    lassign [eyescan_run $corner $directory] ok figures output reference
    set trims {}
    foreach sampler {d0 e0 d1 e1} {
        lappend trims [figure $figures trim_$sampler]
    }
    if {$trims ne [dict get $reference trims]} {
        error "calibration left trims $trims, the reference was made for [dict get $reference trims]"
    }
    set horizontal [scan_points $output a]
    set lock [median [lmap point $horizontal {lindex $point 4}]]
    set line {}
    foreach point $horizontal {
        lassign $point phase threshold errors unreached code
        lappend line [list [expr {[wrap_near $code $lock] + $phase}] $errors $unreached]
    }
    lassign [scan_line_edges $line $lock] left left_reached right right_reached
    set row [dict get $reference code [expr {int($lock)}]]
    if {$row eq "closed"} {
        error "the model's eye is closed at the lock code $lock"
    }
    lassign $row model_left model_right model_bottom model_top

    set vertical [scan_points $output b]
    set centre [median [lmap point $vertical {lindex $point 4}]]
    set line {}
    foreach point $vertical {
        lassign $point phase threshold errors unreached
        lappend line [list $threshold $errors $unreached]
    }
    lassign [scan_line_edges $line 0] bottom bottom_reached top top_reached
    set row [dict get $reference code [expr {int($centre)}]]
    lassign $row - - model_bottom model_top

    set data [read_table [corner_table $corner]]
    set lsb [lindex [dict get $data lsb_mv] 0]
    set offset [lindex [dict get $data offset_mv] 0]
    set ratio [dict get $reference trim_centre_ratio]
    set trim [lindex $trims 0]
    set height [expr {[trim_threshold_mv $offset $lsb $ratio [expr {$trim + $top}]] -
                      [trim_threshold_mv $offset $lsb $ratio [expr {$trim + $bottom}]]}]
    set straight [expr {$lsb * ($top - $bottom)}]

    set prefix eyescan_${corner}
    puts "${prefix}_lock_code = $lock"
    puts "${prefix}_left_codes = [format %.2f [expr {$left - $lock}]]"
    puts "${prefix}_model_left_codes = $model_left"
    puts "${prefix}_right_codes = [format %.2f [expr {$right - $lock}]]"
    puts "${prefix}_model_right_codes = $model_right"
    puts "${prefix}_bottom_trim = [format %.2f $bottom]"
    puts "${prefix}_model_bottom_trim = $model_bottom"
    puts "${prefix}_top_trim = [format %.2f $top]"
    puts "${prefix}_model_top_trim = $model_top"
    puts "${prefix}_width_codes = [format %.2f [expr {$right - $left}]]"
    puts "${prefix}_height_mv = [format %.1f $height]"
    puts "${prefix}_height_straight_mv = [format %.1f $straight]"

    set good [expr {$ok && $left_reached && $right_reached && $bottom_reached && $top_reached &&
                    $model_bottom ne "unreached" && $model_top ne "unreached" &&
                    $model_left ne "unreached" && $model_right ne "unreached"}]
    if {$good} {
        set good [expr {abs($left - $lock - $model_left) <= 1.0 && abs($right - $lock - $model_right) <= 1.0 &&
                        abs($bottom - $model_bottom) <= 2.5 && abs($top - $model_top) <= 2.5}]
    }
    return [complain $good "eye scan at $corner: edges $left $right (lock $lock) and $bottom $top against the model's $model_left $model_right $model_bottom $model_top"]
}

# Thresholds above or below every value of the signal at the lock must count errors, about half the bits
proc case_eyescan_beyond {corner directory} {
    lassign [eyescan_run $corner $directory] ok figures output reference
    set data [read_table [corner_table $corner]]
    set vertical [scan_points $output b]
    set centre [expr {int([median [lmap point $vertical {lindex $point 4}]])}]
    set peak 0.0
    foreach sampler {D0 D1} {
        foreach value [dict get $data [list prbs $sampler $centre]] {
            set peak [expr {max($peak, abs(0.1 * $value))}]
        }
    }
    set lsb [lindex [dict get $data lsb_mv] 0]
    set offset [lindex [dict get $data offset_mv] 0]
    set ratio [dict get $reference trim_centre_ratio]
    set trim [figure $figures trim_d0]
    set bits [expr {int([dict get $reference bits_per_point])}]
    set beyond 0
    set good $ok
    foreach point $vertical {
        lassign $point phase threshold errors unreached
        if {$unreached} {
            continue
        }
        set threshold_mv [trim_threshold_mv $offset $lsb $ratio [expr {$trim + $threshold}]]
        if {abs($threshold_mv) > $peak + 5.0} {
            incr beyond
            if {$errors < 0.4 * $bits} {
                set good 0
            }
        }
    }
    puts "eyescan_${corner}_signal_peak_mv = [format %.1f $peak]"
    puts "eyescan_${corner}_points_beyond_signal = $beyond"
    return [complain [expr {$good && $beyond >= 2}] "eye scan at $corner: $beyond points beyond the signal's $peak mV, not all counting errors"]
}

proc case_eyescan_service {corner directory} {
    lassign [eyescan_run $corner $directory] ok figures output reference
    puts "eyescan_${corner}_service_errors = [figure $figures scan_service_errors]"
    return [expr {$ok && [figure $figures scan_service_errors] == 0 && [figure $figures scan_service_bits] > 0 &&
                  [figure $figures scan_service_locked] == 1}]
}

# A short scan at +200 ppm: within a held interval the loop's centre moves by less than a code
proc case_eyescan_tracking {corner directory} {
    global scan_results
    if {![info exists scan_results(tracking_$corner)]} {
        scan_pool [list [tracking_job $corner $directory]]
    }
    lassign [scan_results_of tracking_$corner] ok figures output
    set move [figure $figures scan_centre_move_codes]
    puts "eyescan_${corner}_200ppm_centre_move_codes = $move"
    puts "eyescan_${corner}_200ppm_centre_from_lock_codes = [figure $figures scan_centre_from_lock_codes]"
    puts "eyescan_${corner}_200ppm_service_errors = [figure $figures scan_service_errors]"
    return [complain [expr {$ok && $move < 1.0 && [figure $figures scan_service_errors] == 0}] \
        "eye scan at +200 ppm on $corner: centre moved $move codes"]
}

# The same short scan at -200 ppm, run on its own, with the same check: within a held interval the
# loop's centre moves by less than a code
proc case_eyescan_minus_tracking {corner directory} {
    lassign [tracking_job $corner $directory] key table directory name arguments
    set arguments [lmap argument $arguments {expr {$argument eq "+ppm=200" ? "+ppm=-200" : $argument}}]
    scan_pool [list [list minus_tracking_$corner $table $directory scan_minus_tracking $arguments]]
    lassign [scan_results_of minus_tracking_$corner] ok figures output
    set move [figure $figures scan_centre_move_codes]
    set from_lock [figure $figures scan_centre_from_lock_codes]
    puts "eyescan_${corner}_minus_200ppm_centre_move_codes = $move"
    puts "eyescan_${corner}_minus_200ppm_centre_from_lock_codes = $from_lock"
    puts "eyescan_${corner}_minus_200ppm_service_errors = [figure $figures scan_service_errors]"
    return [complain [expr {$ok && $move < 1.0 && [figure $figures scan_service_errors] == 0}] \
        "eye scan at -200 ppm on $corner: centre moved $move codes, $from_lock from the lock"]
}

# A service case of tb_logic on the typical table, in its own folder
proc service_case {name names {arguments {}} {folder {}}} {
    global work
    if {$folder eq ""} {
        set folder $name
    }
    lassign [other_case [corner_table tt_1v20_27c] [file join $work service $folder] $name [list +case=$name {*}$arguments]] ok figures
    print_figures $figures $names
    return $ok
}

# Known answers of the edge finder and refused inputs
proc case_eyescan_edges {directory} {
    set ok 1
    set line {{-3 40 0} {-2 0 0} {-1 0 0} {0 0 0} {1 0 0} {2 7 0} {3 0 0}}
    if {[scan_line_edges $line 0] ne {-2.5 1 1.5 1}} {
        set ok 0
    }
    if {[scan_line_edges [lreverse $line] 0] ne {-2.5 1 1.5 1}} {
        set ok 0
    }
    # a shifted copy moves both edges by the shift, not by twice it or the other way
    set shifted [lmap point $line {list [expr {[lindex $point 0] + 5}] [lindex $point 1] [lindex $point 2]}]
    if {[scan_line_edges $shifted 5] ne {2.5 1 6.5 1}} {
        set ok 0
    }
    # an unreached point or the line's end is never an edge
    if {[scan_line_edges {{-2 0 1} {-1 0 0} {0 0 0} {1 0 0}} 0] ne {-1.0 0 1.0 0}} {
        set ok 0
    }
    # a position seen errored once is errored
    if {[scan_line_edges {{-1 5 0} {0 0 0} {1 0 0} {1 3 0} {2 9 0}} 0] ne {-0.5 1 0.5 1}} {
        set ok 0
    }
    foreach bad {{{-1 x 0} {0 0 0}} {{-1 4 0} {0 -2 0}} {{0 0 0}} {{-1 3 0} {0 2 0} {1 1 0}}} {
        if {![catch {scan_line_edges $bad 0}]} {
            set ok 0
        }
    }
    if {![catch {scan_points "scan_point a 1 2 x 0 5" a} message] || ![string match "garbled*" $message]} {
        set ok 0
    }
    file mkdir $directory
    write_log [file join $directory short_reference.txt] "kudra_eyescan_reference 1\ncorner tt_1v20_27c\nbits_per_point 2560"
    if {![catch {read_reference [file join $directory short_reference.txt]} message] ||
        ![string match "*missing record*" $message]} {
        set ok 0
    }
    if {![catch {read_reference [file join $directory no_reference.txt]} message] ||
        ![string match "cannot open*" $message]} {
        set ok 0
    }
    return [complain $ok "the eye scan edge finder missed a known answer or took a broken input"]
}

proc run_cases {} {
    global root work corners case_count failure_count misses unknown_total flagged_everywhere case_filter case_mode case_names
    file delete -force {*}[glob -nocomplain -directory $work *]
    file mkdir $work
    set synthetic [file join $work synthetic.txt]
    lassign [run_command tclsh [file join $root tests cases synthetic_table.tcl] $synthetic] code output
    if {$code != 0} {
        error "table generator failed:\n$output"
    }

    run_case lint {lint}
    run_case registers {
        lassign [other_case $synthetic [file join $work registers] registers {+case=registers}] ok figures
        print_figures $figures {lock_window_above_9_refused word_pair_torn_reads}
        set ok
    }
    run_case jitter {jitter}

    foreach corner $corners {
        run_case startup_$corner {case_startup [corner_table $corner] [file join $work startup $corner]}
    }
    foreach ppm {200 -200} {
        run_case track_${ppm}ppm {case_track [corner_table tt_1v20_27c] [file join $work track $ppm] $ppm}
    }
    foreach corner $corners {
        run_case calibration_mismatch_$corner {case_mismatch [corner_table $corner] [file join $work mismatch $corner] $corner}
    }
    foreach pattern {1010 prbs} {
        run_case calibration_leak_$pattern {case_leak [corner_table ss_1v14_105c] [file join $work leak $pattern] $pattern}
    }
    foreach ppm {200 -200} {
        run_case calibration_leak_1010_${ppm}ppm {case_leak [corner_table ss_1v14_105c] [file join $work leak 1010_$ppm] 1010 $ppm}
    }
    foreach corner $corners {
        if {[catch {corner_table $corner} message]} {
            set flagged_everywhere 0
        }
        run_case calibration_failure_$corner {case_calibration_failure [corner_table $corner] [file join $work failure $corner] $corner}
    }
    for {set state 1} {$state <= 7} {incr state} {
        run_case timeout_state_$state {
            lassign [other_case $synthetic [file join $work timeout $state] timeout [list +case=timeout +timeout_state=$state]] ok figures
            set ok
        }
    }
    run_case prbs_checker {
        lassign [other_case $synthetic [file join $work prbs] prbs {+case=prbs}] ok figures
        print_figures $figures {prbs_counted prbs_stuck_error_ratio prbs_zero_seed_refused loopback_counted saturated_words saturated_errors}
        set ok
    }
    run_case known_lock_8 {case_known 15 8 9 [file join $work known 8]}
    run_case known_track_200ppm {case_known_track [file join $work known track] 200}
    run_case known_lock_52 {case_known 55 52 53 [file join $work known 52]}

    # eye scan
    run_case eyescan_edges {case_eyescan_edges [file join $work eyescan edges]}
    run_case eyescan_seed_refused {
        lassign [other_case $synthetic [file join $work eyescan seed] scan_seed [list +case=scan +seed_zero +edge_offset=16]] ok figures
        set ok
    }
    set jobs {}
    foreach corner $corners {
        if {[case_runs eyescan_opening_$corner] || [case_runs eyescan_beyond_signal_$corner] ||
            [case_runs eyescan_service_$corner]} {
            lappend jobs [opening_job $corner [file join $work eyescan $corner]]
        }
        if {[case_runs eyescan_200ppm_$corner]} {
            lappend jobs [tracking_job $corner [file join $work eyescan track $corner]]
        }
    }
    if {[catch {scan_pool $jobs} message]} {
        puts stderr "logic: eye scan runs: $message"
    }
    foreach corner $corners {
        set directory [file join $work eyescan $corner]
        run_case eyescan_opening_$corner {case_eyescan_opening $corner $directory}
        run_case eyescan_beyond_signal_$corner {case_eyescan_beyond $corner $directory}
        run_case eyescan_service_$corner {case_eyescan_service $corner $directory}
        run_case eyescan_200ppm_$corner {case_eyescan_tracking $corner [file join $work eyescan track $corner]}
    }

    foreach corner $corners {
        run_case eyescan_minus_200ppm_$corner {case_eyescan_minus_tracking $corner [file join $work eyescan minus $corner]}
    }

    # service, scan stops and aborts, reset release
    run_case scan_stop_sweep {service_case scan_stop {scan_stop_point_cycles scan_stop_stops scan_stop_misses scan_stop_worst_cycles}}
    run_case force_codes_release {service_case force_release {force_largest_code_step force_release_mean_offset_codes force_lock_losses force_release_service_errors}}
    foreach ppm {200 -200} {
        foreach hold {1000 160} {
            set label [string map {- minus_} $ppm]
            run_case force_codes_release_${label}ppm_$hold {
                service_case force_release {force_release_to_acquire force_words_counted_forced force_lock_losses force_release_service_errors} \
                    [list +far_ppm=$ppm +hold_words=$hold] force_release_${label}_$hold
            }
        }
    }
    run_case force_trims_calibrate {service_case force_trims {force_trims_sweep_trim_at_write force_trims_held_misses force_trims_largest_trim_change}}
    foreach ppm {200 -200} {
        set label [string map {- minus_} $ppm]
        run_case frequency_${label}ppm {
            service_case frequency_sign {frequency_expected_units frequency_mean_units frequency_worst_units frequency_sign_extended} \
                [list +far_ppm=$ppm] frequency_$label
        }
    }
    run_case lock_without_prbs {service_case lock_without_prbs {without_prbs_default_status_word without_prbs_status_word}}
    run_case lock_window_largest_200ppm {service_case window_largest {window_largest_status_word} {+far_ppm=200}}
    run_case lock_loss_reacquire {service_case lock_loss {lock_loss_loss_cycles lock_loss_reacquire_cycles lock_loss_status_word}}
    run_case scan_far_end_removed {service_case scan_far_end {far_end_points far_end_status_word}}
    run_case scan_registers_written {service_case scan_writes {write_settings_count_overrun_words write_settings_points}}
    run_case scan_empty_refused {service_case scan_empty {scan_empty_0_status scan_empty_1_status scan_empty_2_status scan_empty_3_status}}
    run_case scan_point_minus_32 {service_case scan_half_period {half_period_points half_period_interpolator_reach_codes}}
    run_case reset_offsets {service_case reset_offsets {reset_offsets reset_offsets_same reset_unknown_edges reset_startup_cycles}}

    # broken tables
    set directory [file join $work refused]
    file mkdir $directory
    set broken [dict create]
    dict set broken missing_file [list [file join $directory no_such_table.txt] {cannot open table}]
    write_log [file join $directory empty.txt] "# nothing here"
    dict set broken empty [list [file join $directory empty.txt] {holds no records}]
    dict set broken version_1 [list [variant $synthetic $directory version_1 {^kudra_table} {string map {{2} {1}} $line}] {expected "kudra_table 2" first}]
    dict set broken garbled_value [list [variant $synthetic $directory garbled_value {^prbs D1 5 } {regsub {^(\S+ \S+ \S+ \S+ )(\S+)} $line {\1x\2}}] {is not an integer}]
    dict set broken short_row [list [variant $synthetic $directory short_row {^prbs E0 33 } {regsub { \S+$} $line {}}] {holds 126 values, expected 127}]
    dict set broken long_alt [list [variant $synthetic $directory long_alt {^alt D0 3 } {string cat $line " 5"}] {holds 2 values, expected 1}]
    dict set broken missing_row [list [variant $synthetic $directory missing_row {^prbs D1 5 } {}] {missing prbs row D1 5}]
    dict set broken missing_alt [list [variant $synthetic $directory missing_alt {^alt E1 60 } {}] {missing alt row E1 60}]
    dict set broken duplicate_row [list [variant $synthetic $directory duplicate_row {^prbs E0 7 } {string map {{E0 7 } {E0 8 }} $line}] {prbs E0 8 given twice}]
    dict set broken duplicate_record [list [variant $synthetic $directory duplicate_record {^noise_mv} {string cat $line "\nnoise_mv 0.7"}] {noise_mv given twice}]
    dict set broken missing_record [list [variant $synthetic $directory missing_record {^cal_leak} {}] {missing record cal_leak}]
    dict set broken unknown_sampler [list [variant $synthetic $directory unknown_sampler {^prbs E1 60 } {string map {{E1 60} {X1 60}} $line}] {unknown sampler X1}]
    dict set broken code_range [list [variant $synthetic $directory code_range {^alt D0 63 } {string map {{D0 63} {D0 64}} $line}] {code 64 out of 0..63}]
    dict set broken unknown_record [list [variant $synthetic $directory unknown_record {^corner} {string cat $line "\nslope_mv 3"}] {unknown record "slope_mv"}]
    dict set broken bad_lsb [list [variant $synthetic $directory bad_lsb {^lsb_mv} {string map {{3.3 3.3 3.3 3.3} {3.3 -3.3 3.3 3.3}} $line}] {must be positive}]
    dict for {name entry} $broken {
        lassign $entry table message
        run_case table_$name {case_refused $table $message [file join $directory $name]}
    }
    run_case mismatch_refused {
        write_log [file join $directory mismatch_garbled.txt] "# sample offset_data_mv offset_edge_mv lsb_data_mv lsb_edge_mv\n1 -1.0 x 3.7 3.7\n2 1.0 2.0 3.7 3.7"
        write_log [file join $directory mismatch_short.txt] "1 -1.0 2.0 3.7\n2 1.0 2.0 3.7 3.7"
        expr {[catch {read_mismatch [file join $directory mismatch_garbled.txt]} garbled] &&
              [string match {*"x" is not a number*} $garbled] &&
              [catch {read_mismatch [file join $directory mismatch_short.txt]} short] &&
              [string match {*expected <sample>*} $short] &&
              [catch {read_mismatch [file join $directory no_mismatch.txt]} missing] &&
              [string match {cannot open mismatch offsets*} $missing]}
    }

    if {$case_mode eq "list"} {
        return $case_names
    }
    return [expr {$failure_count == 0}]
}

proc print_totals {} {
    global case_count failure_count misses unknown_total flagged_everywhere
    puts "cases = $case_count"
    puts "failures = $failure_count"
    puts "calibration_failure_flagged = $flagged_everywhere"
    if {$unknown_total ne ""} {
        puts "unknown_outputs = $unknown_total"
    }
    if {[llength $misses] > 0} {
        puts stderr "logic: failed cases: [join $misses {, }]"
    }
}

# Most children at once: KUDRA_LOGIC_JOBS, 4 unless set
proc job_count {} {
    if {![info exists ::env(KUDRA_LOGIC_JOBS)]} {
        return 4
    }
    set jobs $::env(KUDRA_LOGIC_JOBS)
    if {![regexp {^[0-9]+$} $jobs] || [scan $jobs %d] < 1} {
        error "KUDRA_LOGIC_JOBS must be a positive whole number, got \"$jobs\""
    }
    return [scan $jobs %d]
}

# The opening, beyond-signal and service cases of a corner read one scan run, so they share a child
proc case_group {name} {
    if {[regexp {^eyescan_(?:opening|beyond_signal|service)_(.+)$} $name -> corner]} {
        return eyescan_$corner
    }
    return $name
}

# Every case in its own child and folder, then the output in case order. One child always runs,
# and more start while the machine has spare cores, up to job_count.
# Cases kept going even on a busy machine. The cases add up to about 2,000 CPU s on an idle machine
# and about twice that on a full one, the longest chain of work in CI, so one at a time they would
# run past an hour; three at a time they end in about 25 minutes.
set logic_least_jobs 3

proc run_parallel {} {
    global work case_mode child_pending child_output child_status
    set jobs [job_count]
    set case_mode list
    set names [run_cases]

    set groups {}
    foreach name $names {
        dict lappend groups [case_group $name] $name
    }
    # The two longest children start first, so neither runs alone at the end.
    set queue [dict keys $groups]
    foreach group {jitter reset_offsets} {
        if {[dict exists $groups $group]} {
            set queue [linsert [lsearch -all -inline -not -exact $queue $group] 0 $group]
        }
    }
    set started [dict create]
    set child_pending 0
    set cores [machine_cores]
    set samples {}
    file mkdir [file join $work cases]
    while {[llength $queue] > 0 || $child_pending > 0} {
        set count 0
        if {[llength $queue] > 0} {
            set samples [lrange [concat $samples [list [loadavg_sample]]] end-1 end]
            set count [jobs_to_start $samples $cores $child_pending [llength $queue] $jobs $::logic_least_jobs]
        }
        for {set next 0} {$next < $count} {incr next} {
            set queue [lassign $queue group]
            set directory [file join $work cases $group]
            file mkdir $directory
            set errors [file join $work cases $group.stderr]
            set command [list [info nameofexecutable] [file normalize [info script]] cases $directory {*}[dict get $groups $group]]
            set channel [open |[list {*}$command 2> $errors] r]
            fconfigure $channel -blocking 0
            set child_output($channel) {}
            dict set started $group [clock milliseconds]
            fileevent $channel readable [list child_read $channel $group]
            incr child_pending
        }
        set timer ""
        if {[llength $queue] > 0} {
            set timer [after 2000 {set child_pending $child_pending}]
        }
        set before $child_pending
        vwait child_pending
        after cancel $timer

        # A child of ours ended, so the older sample holds a core that is free now.
        if {$child_pending < $before} {
            set samples {}
        }
    }

    # wall time of each child, for the record
    set times [open [file join $work case_times.txt] w]
    foreach group [dict keys $groups] {
        lassign $child_status($group) - - finished
        puts $times "$group [format %.1f [expr {($finished - [dict get $started $group]) / 1000.0}]] [dict get $groups $group]"
    }
    close $times

    foreach group [dict keys $groups] {
        report_group $group [dict get $groups $group]
    }
    print_totals
    puts [cpu_seconds_line]
}

proc child_read {channel group} {
    global child_pending child_output child_status
    append child_output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : "($message)"}]
    }
    set child_status($group) [list $code $child_output($channel) [clock milliseconds]]
    unset child_output($channel)
    incr child_pending -1
}

# Splits a child's stream at its case markers: a dict of case name to lines,
# with "" for lines before the first case and after the last
proc split_stream {text} {
    set parts [dict create {} {}]
    set current {}
    foreach line [split [string trimright $text "\n"] "\n"] {
        if {[regexp {^kudra_case_begin (\S+)$} $line -> name]} {
            set current $name
            dict set parts $name {}
        } elseif {[regexp {^kudra_case_end (\S+)} $line]} {
            dict lappend parts $current $line
            set current {}
        } else {
            dict lappend parts $current $line
        }
    }
    return $parts
}

# Prints a child's cases in order. A case without its verdict and end marker,
# or any case of a child that did not exit cleanly, fails.
proc report_group {group names} {
    global work child_status unknown_total flagged_everywhere
    lassign $child_status($group) code output
    write_log [file join $work cases $group.stdout] $output
    set errors {}
    catch {set errors [read_text [file join $work cases $group.stderr]]}
    set out_parts [split_stream $output]
    set error_parts [split_stream $errors]
    set first 1
    foreach name $names {
        if {$first} {
            foreach line [dict get $out_parts {}] {
                if {![regexp {^(cases|failures|calibration_failure_flagged|unknown_outputs) = } $line]} {
                    puts $line
                }
            }
            foreach line [dict get $error_parts {}] {
                if {![string match "logic: failed cases:*" $line]} {
                    puts stderr $line
                }
            }
            set first 0
        }
        set verdict {}
        set ended 0
        if {[dict exists $out_parts $name]} {
            foreach line [dict get $out_parts $name] {
                if {$line eq "case $name: passed" || $line eq "case $name: failed"} {
                    set verdict [lindex $line end]
                    continue
                }
                if {[regexp {^kudra_case_end \S+ (\S+) ([01])$} $line -> unknowns flagged]} {
                    set ended 1
                    if {$unknowns ne "-"} {
                        if {$unknown_total eq ""} {
                            set unknown_total 0
                        }
                        incr unknown_total $unknowns
                    }
                    if {!$flagged} {
                        set flagged_everywhere 0
                    }
                    continue
                }
                puts $line
            }
        }
        if {[dict exists $error_parts $name]} {
            foreach line [dict get $error_parts $name] {
                if {![string match "kudra_case_end *" $line]} {
                    puts stderr $line
                }
            }
        }
        set ok [expr {$verdict eq "passed" && $ended && $code eq "0"}]
        if {$code ne "0" || !$ended || $verdict eq ""} {
            puts stderr "logic: case $name: its child run gave no clean verdict (exit $code, logs in [file join $work cases])"
            if {[string match calibration_failure_* $name]} {
                set flagged_everywhere 0
            }
        }
        record $name $ok
    }
}

# Whole-grid scan on each table for the plots, two runs at a time, each in OUTDIR/CORNER
proc eyescan_mode {directory tables} {
    global root scan_results
    set jobs {}
    foreach table $tables {
        set corner [dict get [read_table $table] corner]
        set reference [read_reference [file join $root tests cases eyescan reference_$corner.txt]]
        set arguments [list +hold_words=[expr {int([dict get $reference hold_words])}] +relock_words=32 \
            +trim_centre_ratio=[dict get $reference trim_centre_ratio] +scan_a=-20,2,21,-72,6,25]
        lappend jobs [list $corner $table [file join $directory $corner] eyescan $arguments]
    }
    scan_pool $jobs
    set ok 1
    foreach job $jobs {
        lassign $job corner table
        lassign $scan_results($corner) passed figures output
        puts "corner = $corner"
        print_figures $figures {scan_a_status scan_a_points scan_bits_per_point scan_service_errors trim_d0 trim_d1}
        if {!$passed} {
            show_failures $output
            puts stderr "logic: the eye scan on $table failed (log in [file join $directory $corner])"
            set ok 0
        }
    }
    return $ok
}

# Start-up with a trace of the controls, for the training plot
proc training_mode {table directory} {
    lassign [startup $table $directory 16 [dict create name training args {+trace +prbs_words=500}]] ok figures output
    print_figures $figures {state startup_cycles data_code edge_code trim_d0 trim_e0 trim_d1 trim_e1 prbs_errors}
    if {!$ok} {
        show_failures $output
        puts stderr "logic: the traced start-up on $table failed (log in $directory)"
    }
    return $ok
}

if {[llength $argv] < 1} {
    usage
}

set status [catch {
    switch -- [lindex $argv 0] {
        startup {
            if {[llength $argv] != 4} usage
            set ok [startup_mode {*}[lrange $argv 1 3]]
        }
        track {
            if {[llength $argv] != 5} usage
            set ok [track_mode {*}[lrange $argv 1 4]]
        }
        sequence {
            if {[llength $argv] != 4} usage
            foreach state [sequence {*}[lrange $argv 1 3]] {
                puts $state
            }
            set ok 1
        }
        jitter {
            if {[llength $argv] != 1} usage
            set ok [jitter]
        }
        eyescan {
            if {[llength $argv] < 3} usage
            set ok [eyescan_mode [file normalize [lindex $argv 1]] [lmap table [lrange $argv 2 end] {file normalize $table}]]
        }
        training {
            if {[llength $argv] != 3} usage
            set ok [training_mode [file normalize [lindex $argv 1]] [file normalize [lindex $argv 2]]]
        }
        lint {
            if {[llength $argv] != 1} usage
            set ok [lint]
        }
        all - figures {
            if {[lindex $argv 0] eq "all" && [llength $argv] == 2} {
                set case_filter [lindex $argv 1]
            } elseif {[llength $argv] != 1} {
                usage
            }
            run_parallel
            set ok [expr {$failure_count == 0}]
        }
        cases {
            if {[llength $argv] < 3} usage
            set work [file normalize [lindex $argv 1]]
            set case_mode child
            set case_selection [lrange $argv 2 end]
            run_cases
            print_totals
            set ok 1
        }
        default usage
    }
} message]

if {$status != 0} {
    puts stderr "logic: $message"
    exit 1
}

# The sign-off bench reads failed checks from the figures, so only a bench that could not run exits 1 there.
if {[lindex $argv 0] eq "figures"} {
    exit 0
}
exit [expr {$ok ? 0 : 1}]
