# Shared procedures of the Tcl benches: environment, deck assembly and ngspice runs

set spice_run_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $spice_run_root bench spare_cores.tcl]
source [file join $spice_run_root bench cpu_time.tcl]

proc env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc env_file {name} {
    set path [env_value $name]
    if {![file readable $path]} {
        error "$name names $path, which can't be read"
    }
    return [file normalize $path]
}

# Tcl's own number test takes nan and inf
proc finite_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Most ngspice runs at once inside one bench: KUDRA_SPICE_JOBS, else every core
proc parallel_limit {} {
    if {![info exists ::env(KUDRA_SPICE_JOBS)] || $::env(KUDRA_SPICE_JOBS) eq ""} {
        return [machine_cores]
    }
    set jobs $::env(KUDRA_SPICE_JOBS)
    if {![regexp {^[0-9]+$} $jobs] || [scan $jobs %d] < 1} {
        error "KUDRA_SPICE_JOBS must be a positive whole number, got \"$jobs\""
    }
    return [scan $jobs %d]
}

# Milliseconds between two looks at the spare cores while jobs wait
set spice_poll_ms 2000

proc need_file {path} {
    if {![file exists $path] || [file size $path] == 0} {
        error "[pwd]/$path is missing or empty"
    }
}

# the run folder: an argument, else the tool's
proc signoff_dir {} {
    if {[llength $::argv] > 0} {
        set dir [lindex $::argv 0]
    } else {
        set dir [env_value SIGNOFF_DIR]
    }
    file mkdir $dir
    return [file normalize $dir]
}

proc python_exe {} {
    set python [file join $::root .venv/bin/python]
    if {![file executable $python]} {
        error "$python is missing; run make venv first"
    }
    set ::env(PYTHONPATH) [file join $::root model]
    return $python
}

# A bench deck carries its own model lines for hand runs; here the tool's header replaces them.
# Signoff puts the project's root in place of $ROOT in the decks it runs, and so do we.
proc deck_body {path} {
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set kept {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.(lib|temp|end)\M} $line] || [regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            continue
        }
        lappend kept [string map [list {$ROOT} $::spice_run_root] $line]
    }
    return [join $kept "\n"]
}

proc compose_deck {name title header netlist bodies includes} {
    set handle [open $name w]
    puts $handle "* $title"
    puts $handle ".include \"$header\""
    puts $handle ".include \"$netlist\""
    foreach path $includes {
        puts $handle ".include \"[file normalize $path]\""
    }
    foreach path $bodies {
        puts $handle [deck_body $path]
    }
    puts $handle ".end"
    close $handle
    return $name
}

# ngspice's exit code misses most failures, so its log is read as well
proc check_ngspice_log {deck log} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set bad {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\M|simulation\(s\) aborted|timestep too small|failed!$|no such vector|unknown subckt|could not find} $line]} {
            lappend bad [string trim $line]
        }
    }
    if {[llength $bad] > 0} {
        error "ngspice $deck failed: [lindex $bad 0] (see [file join [pwd] $log])"
    }
    return $text
}

proc run_ngspice {deck log} {
    set status [catch {exec ngspice -b $deck >& $log} message]
    set text [check_ngspice_log $deck $log]
    if {$status && [lindex $::errorCode 0] ne "NONE"} {
        error "ngspice $deck exited with $message (see [pwd]/$log)"
    }
    return $text
}

# Runs jobs {folder log command} at most limit at a time, each in its own folder with its output
# in its log, and fails after all have ended if any exited non-zero. One job always runs, and more
# start only while the machine has spare cores (jobs_to_start).
proc run_parallel {jobs limit} {
    set failed {}
    dict for {log status} [run_parallel_status $jobs $limit] {
        if {$status ne "ok"} {
            lappend failed "$log: $status"
        }
    }
    if {[llength $failed] > 0} {
        error "runs failed: [join $failed {; }]"
    }
}

# Same runs, returning each folder/log with ok or the error of its command
proc run_parallel_status {jobs limit} {
    set home [pwd]
    set cores [machine_cores]
    set ::parallel_running 0
    array unset ::parallel_status
    set samples {}
    while {[llength $jobs] > 0 || $::parallel_running > 0} {
        set timer ""
        if {[llength $jobs] > 0} {
            set samples [lrange [concat $samples [list [loadavg_sample]]] end-1 end]
            set count [jobs_to_start $samples $cores $::parallel_running [llength $jobs] $limit]
        } else {
            set count 0
        }
        for {set started 0} {$started < $count} {incr started} {
            set jobs [lassign $jobs job]
            lassign $job folder log command
            file mkdir $folder
            cd $folder
            set channel [open |[concat $command [list 2>@1]] r]
            cd $home
            set output [open [file join $folder $log] w]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list parallel_ended $channel $output [file join $folder $log]]
            incr ::parallel_running
        }
        if {[llength $jobs] > 0} {
            set timer [after $::spice_poll_ms {set ::parallel_running $::parallel_running}]
        }
        set before $::parallel_running
        vwait ::parallel_running
        after cancel $timer

        # A job of ours ended, so the older sample holds a core that is free now.
        if {$::parallel_running < $before} {
            set samples {}
        }
    }
    set result [dict create]
    foreach log [lsort [array names ::parallel_status]] {
        dict set result $log $::parallel_status($log)
    }
    array unset ::parallel_status
    return $result
}

proc parallel_ended {channel output log} {
    puts -nonewline $output [read $channel]
    if {![eof $channel]} {
        return
    }
    close $output
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set ::parallel_status($log) [string range $message 0 200]
    } else {
        set ::parallel_status($log) ok
    }
    incr ::parallel_running -1
}

# Runs the jobs of every entry side by side, then checks each entry whose jobs all ended well with its
# finish command. An entry is a dict: name, jobs {folder log command}, finish. Every failure is raised.
proc run_entries {entries limit} {
    set home [pwd]
    set jobs {}
    foreach entry $entries {
        lappend jobs {*}[dict get $entry jobs]
    }
    set status [run_parallel_status $jobs $limit]
    set errors {}
    foreach entry $entries {
        set message ""
        foreach job [dict get $entry jobs] {
            lassign $job folder log
            set path [file join $folder $log]
            if {![dict exists $status $path]} {
                set message "$path: never ran"
                break
            }
            if {[dict get $status $path] ne "ok"} {
                set message "$path: [dict get $status $path]"
                break
            }
        }
        if {$message eq "" && [catch {{*}[dict get $entry finish]} failure]} {
            set message $failure
        }
        cd $home
        if {$message ne ""} {
            lappend errors "block [dict get $entry name] failed: $message"
        }
    }
    if {[llength $errors] > 0} {
        error [join $errors "\n"]
    }
}

# Netlist of the slice's cells for a bench run outside sign-off, the drawn pair as extracted
proc write_cells_netlist {path cells} {
    global root
    set handle [open $path w]
    foreach cell $cells {
        set source_path [file join $root build/netlist/$cell.spice]
        if {$cell eq "sampler_pair"} {
            set source_path [file join $root build/extracted/sampler_pair.merged.spice]
        }
        if {![file readable $source_path]} {
            close $handle
            error "$source_path is missing; run make netlists extract first"
        }
        set source [open $source_path]
        puts $handle [read $source]
        close $source
    }
    close $handle
    return $path
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc exec_logged {log args} {
    if {[catch {exec {*}$args 2> $log.err} text]} {
        set handle [open $log w]
        puts $handle $text
        close $handle
        set handle [open $log.err]
        set errors [string trim [read $handle]]
        close $handle
        error "[lindex $args 0] [lindex $args 1] failed: [string range $errors end-400 end] (see [pwd]/$log)"
    }
    set handle [open $log w]
    puts $handle $text
    close $handle
    return $text
}
