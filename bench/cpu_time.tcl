# CPU seconds of bench processes, read from /proc

# Fields of /proc/PID/stat after the command name, which may hold spaces and brackets
proc stat_fields {text} {
    set close [string last ") " $text]
    if {$close < 0} {
        error "unreadable process status '[string range $text 0 80]'"
    }
    set fields [regexp -all -inline {\S+} [string range $text [expr {$close + 2}] end]]
    if {[llength $fields] < 15} {
        error "process status too short: '[string range $text 0 80]'"
    }
    foreach index {1 11 12 13 14} {
        if {![regexp {^[0-9]+$} [lindex $fields $index]]} {
            error "process status field [expr {$index + 3}] is not a count: '[lindex $fields $index]'"
        }
    }
    return $fields
}

proc process_fields {pid} {
    set path /proc/$pid/stat
    if {[catch {open $path} handle]} {
        error "can't read $path: $handle"
    }
    set text [read $handle]
    close $handle
    return [stat_fields $text]
}

proc clock_tick {} {
    if {![info exists ::clock_tick]} {
        set tick [exec getconf CLK_TCK]
        if {![regexp {^[0-9]+$} $tick] || $tick == 0} {
            error "getconf CLK_TCK gave '$tick'"
        }
        set ::clock_tick $tick
    }
    return $::clock_tick
}

# This process and every child it has waited for (user and system)
proc bench_cpu_seconds {} {
    lassign [lrange [process_fields [pid]] 11 14] user system child_user child_system
    return [expr {double($user + $system + $child_user + $child_system) / [clock_tick]}]
}

# Children alone, for a bench that times its own steps
proc children_cpu_seconds {} {
    lassign [lrange [process_fields [pid]] 13 14] child_user child_system
    return [expr {double($child_user + $child_system) / [clock_tick]}]
}

proc cpu_seconds_line {} {
    return [format "cpu_seconds = %.2f" [bench_cpu_seconds]]
}

# A bench that stops on an error still prints its CPU line first, so the run's time can be read.
proc with_cpu_line {body} {
    if {[catch {uplevel #0 $body} message options]} {
        puts [cpu_seconds_line]
        flush stdout
        return -code error -errorcode [dict get $options -errorcode] \
            -errorinfo [dict get $options -errorinfo] $message
    }
}

# The shell command of ngspice may run us through sh, so the nearest ngspice above us is the run.
proc ngspice_cpu_seconds {} {
    set pid [pid]
    for {set level 0} {$level < 6} {incr level} {
        set parent [lindex [process_fields $pid] 1]
        if {$parent <= 1} {
            break
        }
        set handle [open /proc/$parent/comm]
        set name [string trim [read $handle]]
        close $handle
        if {$name eq "ngspice"} {
            lassign [lrange [process_fields $parent] 11 12] user system
            return [expr {double($user + $system) / [clock_tick]}]
        }
        set pid $parent
    }
    error "no ngspice process above process [pid]"
}

# A deck records its run's line with: shell tclsh $ROOT/bench/cpu_time.tcl
# The line goes into cpu_seconds.txt in the run folder, not to standard output: ngspice's own
# output is still in its buffer then, and a line written beside it lands inside one of its lines.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ngspice_cpu_seconds} seconds]} {
        puts stderr "cpu_time: $seconds"
        exit 1
    }
    set handle [open cpu_seconds.txt w]
    puts $handle [format "cpu_seconds = %.2f" $seconds]
    close $handle
}
