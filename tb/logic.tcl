#!/usr/bin/env tclsh
# Logic testbenches in Icarus Verilog.
# Usage: tclsh tb/logic.tcl jitter | loop TABLE OUTDIR | sequence FROM TO OUTDIR | tables | lint | all | figures

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build work logic]

proc usage {} {
    puts stderr "usage: tclsh tb/logic.tcl jitter | loop TABLE OUTDIR | sequence FROM TO OUTDIR | tables | lint | all | figures"
    exit 2
}

proc sources {bench} {
    global root
    set rtl [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    if {[llength $rtl] == 0} {
        error "no RTL in [file join $root rtl]"
    }
    set files [list [file join $root tb tb_kudra_pkg.sv] [file join $root tb tb_slew_monitor.sv]]
    lappend files {*}$rtl [file join $root tb $bench.sv]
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

proc print_figures {figures} {
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

proc show_failures {output} {
    foreach line [split $output "\n"] {
        if {[string match "FAIL*" $line] || [string match "*ERROR*" $line]} {
            puts stderr $line
        }
    }
}

proc jitter {} {
    global work
    set directory [file join $work jitter]
    set image [compile tb_jitter $directory]
    lassign [run_bench $image $directory tb_jitter {}] ok figures output
    print_figures $figures
    lassign [summarize $output] figures verdict
    if {[llength $verdict] == 2} {
        puts "jitter_checks_passed = [lindex $verdict 0]"
        puts "jitter_checks_failed = [lindex $verdict 1]"
    }
    if {!$ok} {
        show_failures $output
        puts "jitter = FAIL"
    }
    return $ok
}

proc loop {table directory {plusargs {}}} {
    set table [file normalize $table]
    set directory [file normalize $directory]
    set image [compile tb_model_loop $directory]
    lassign [run_bench $image $directory tb_model_loop [list +table=$table {*}$plusargs]] ok figures output
    return [list $ok $figures $output]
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

# Model-loop bench on tables with a known answer, and on broken tables that must fail
proc tables {} {
    global root work
    set directory [file join $work tables]
    file mkdir $directory
    set cases 0
    set failures 0

    # known lock codes: 8.5 from the committed table, 52.5 (reached downward
    # through the wrap) from a table made with a clock delay of 55/64 UI
    set generated [file join $directory synthetic_delay55.txt]
    lassign [run_command tclsh [file join $root tests cases synthetic_table.tcl] $generated 55] code output
    if {$code != 0} {
        error "table generator failed:\n$output"
    }
    foreach {name table low high} [list \
            synthetic_8 [file join $root tests cases cdr_table_synthetic.txt] 8 9 \
            synthetic_52 $generated 52 53] {
        incr cases
        lassign [loop $table [file join $directory $name] [list +expect_min=$low +expect_max=$high]] ok figures output
        set code [expr {[dict exists $figures data_code] ? [dict get $figures data_code] : "none"}]
        puts "${name}_data_code = $code"
        if {!$ok} {
            incr failures
            show_failures $output
            puts stderr "logic: $name should lock at data code $low..$high"
        }
    }

    # broken tables, each with the message it must give
    set good [split [string trimright [read_file [file join $root tests cases cdr_table_synthetic.txt]] "\n"] "\n"]
    set broken [dict create]
    dict set broken garbled [list [file join $root tests cases cdr_table_garbled.txt] {decisions, expected 127}]
    dict set broken bad_character [list [variant $directory bad_character $good {E0 33} {string replace $line end end x}] {is not 0 or 1}]
    dict set broken missing_row [list [variant $directory missing_row $good {D1 5} {}] {holds 255 sampler rows}]
    dict set broken unknown_sampler [list [variant $directory unknown_sampler $good {E1 60} {string replace $line 0 1 X1}] {unknown sampler}]
    dict set broken code_range [list [variant $directory code_range $good {D0 63} {string replace $line 3 4 64}] {out of 0..63}]
    dict set broken duplicate [list [variant $directory duplicate $good {E0 7} {string map {{E0 7 } {E0 8 }} $line}] {given twice}]
    dict set broken extra_field [list [variant $directory extra_field $good {D0 1} {string cat $line " 1"}] {expected <sampler> <code> <bits>}]
    dict set broken empty [list [file join $directory empty.txt] {holds 0 sampler rows}]
    write_log [file join $directory empty.txt] "# nothing here"
    dict set broken missing_file [list [file join $directory no_such_table.txt] {cannot open table}]

    dict for {name entry} $broken {
        lassign $entry table message
        incr cases
        lassign [loop $table [file join $directory $name]] ok figures output
        if {$ok || [string first $message $output] < 0} {
            incr failures
            puts stderr "logic: table case $name was not refused with \"$message\""
        }
        puts "table_${name}_refused = [expr {!$ok && [string first $message $output] >= 0}]"
    }
    return [list $cases $failures]
}

# Verilator lint and a Yosys synthesis of the top
proc lint {} {
    global root work
    set rtl [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    if {[llength $rtl] == 0} {
        error "no RTL in [file join $root rtl]"
    }
    file mkdir $work
    lassign [run_command verilator --lint-only -Wall --top-module kudra_cdr_top {*}$rtl] code output
    write_log [file join $work lint.log] $output
    set lint_ok [expr {$code == 0}]
    if {!$lint_ok} {
        puts stderr $output
    }
    set script "read_slang [join $rtl { }] --top kudra_cdr_top; synth -top kudra_cdr_top; check -assert"
    lassign [run_command yosys -q -l [file join $work synth.log] -p $script] code output
    set synth_ok [expr {$code == 0}]
    if {!$synth_ok} {
        puts stderr $output
    }
    puts "lint_clean = $lint_ok"
    puts "synthesis_clean = $synth_ok"
    return [expr {$lint_ok && $synth_ok}]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Copy of a good table with the row starting "KEY " changed by SCRIPT (on
# $line), or removed when SCRIPT is empty
proc variant {directory name lines key script} {
    set path [file join $directory $name.txt]
    set channel [open $path w]
    set found 0
    foreach line $lines {
        if {[string match "$key *" $line]} {
            set found 1
            if {$script eq ""} {
                continue
            }
            set line [eval $script]
        }
        puts $channel $line
    }
    close $channel
    if {!$found} {
        error "row $key not in the table"
    }
    return $path
}

if {[llength $argv] < 1} {
    usage
}

set status [catch {
    switch -- [lindex $argv 0] {
        jitter {
            if {[llength $argv] != 1} usage
            set passed [jitter]
            puts "cases = 1"
            puts "failures = [expr {!$passed}]"
            set ok $passed
        }
        loop {
            if {[llength $argv] != 3} usage
            lassign [loop [lindex $argv 1] [lindex $argv 2]] ok figures output
            print_figures $figures
            if {!$ok} {
                show_failures $output
            }
        }
        sequence {
            if {[llength $argv] != 4} usage
            foreach state [sequence {*}[lrange $argv 1 3]] {
                puts $state
            }
            set ok 1
        }
        tables {
            if {[llength $argv] != 1} usage
            lassign [tables] cases failures
            puts "cases = $cases"
            puts "failures = $failures"
            set ok [expr {$failures == 0}]
        }
        lint {
            if {[llength $argv] != 1} usage
            set ok [lint]
        }
        all - figures {
            if {[llength $argv] != 1} usage
            set passed [expr {[lint] & [jitter]}]
            lassign [tables] cases failures
            incr cases
            incr failures [expr {!$passed}]
            puts "cases = $cases"
            puts "failures = $failures"
            set ok [expr {$failures == 0}]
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
