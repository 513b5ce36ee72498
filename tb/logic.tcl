#!/usr/bin/env tclsh
# Logic testbenches in Icarus Verilog
# Usage: tclsh tb/logic.tcl startup TABLE OUTDIR EDGE_OFFSET | track TABLE OUTDIR PPM EDGE_OFFSET
#        | loop TABLE OUTDIR | sequence FROM TO OUTDIR | jitter | lint | all | figures

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build work logic]

proc usage {} {
    puts stderr "usage: tclsh tb/logic.tcl startup TABLE OUTDIR EDGE_OFFSET | track TABLE OUTDIR PPM EDGE_OFFSET | loop TABLE OUTDIR | sequence FROM TO OUTDIR | jitter | lint | all | figures"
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
    prbs_bits prbs_errors}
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
        loop {
            if {[llength $argv] != 3} usage
            set ok [startup_mode [lindex $argv 1] [lindex $argv 2] 16]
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
        lint {
            if {[llength $argv] != 1} usage
            set ok [lint]
        }
        all - figures {
            if {[llength $argv] != 1} usage
            set ok [run_cases]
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
