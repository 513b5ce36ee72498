#!/usr/bin/env tclsh
# Wall and CPU seconds of every bench run that signoff left in its run folders
# Usage: tclsh bench/run_times.tcl FOLDER ?FOLDER ...?   (FOLDER is build/signoff/CONFIGURATION)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench spice_run.tcl]

# Entries of a folder, hidden ones too, without following links
proc folder_entries {folder} {
    set entries {}
    foreach path [glob -nocomplain -directory $folder * .*] {
        if {[file tail $path] ni {. ..}} {
            lappend entries $path
        }
    }
    return [lsort $entries]
}

proc files_below {folder} {
    set files {}
    foreach path [folder_entries $folder] {
        switch [file type $path] {
            directory { lappend files {*}[files_below $path] }
            file { lappend files $path }
        }
    }
    return $files
}

# Every spec folder below a configuration's folder: its own and those of its faults
proc spec_folders {folder} {
    set found {}
    foreach path [folder_entries $folder] {
        if {[file type $path] ne "directory"} {
            continue
        }
        if {[file tail $path] eq "spec"} {
            lappend found $path
        } else {
            lappend found {*}[spec_folders $path]
        }
    }
    return $found
}

# From the birth of the run's log to the last file written in its folder. Signoff writes a run's
# deck and command line when it queues the run, so the first file of the folder can be minutes early.
proc wall_seconds {folder log} {
    set born [exec stat -c %W $log]
    if {![regexp {^[0-9]+$} $born] || $born == 0} {
        error "the file system gives no birth time of $log ('$born')"
    }
    set last 0
    foreach path [files_below $folder] {
        set last [expr {max($last, [file mtime $path])}]
    }
    if {$last < $born} {
        error "$folder was last written before its log was made"
    }
    return [expr {$last - $born}]
}

# A deck's log is run.log and a command's is command.log.
proc run_log {folder} {
    set logs {}
    foreach name {run.log command.log} {
        if {[file isfile [file join $folder $name]]} {
            lappend logs [file join $folder $name]
        }
    }
    if {[llength $logs] != 1} {
        error "$folder holds [llength $logs] of run.log and command.log, not one"
    }
    return [lindex $logs 0]
}

# The run's one CPU line: cpu_seconds from bench/cpu_time.tcl or a command bench, or the total
# that an ngspice built with getrusage prints for rusage totalcputime
proc cpu_seconds {text log} {
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*cpu_seconds\s*=\s*(\S+)\s*$} $line -> value]
                || [regexp {^\s*Total CPU time \(seconds\) = (\S+)\s*$} $line -> value]} {
            if {![finite_number $value] || $value < 0} {
                error "$log gives CPU seconds '$value'"
            }
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        if {[regexp {Total elapsed time \(seconds\)} $text]} {
            error "$log has no CPU line, only ngspice's elapsed time, which is wall time in this build"
        }
        error "$log has no cpu_seconds line"
    }
    if {[llength $values] > 1} {
        error "$log has [llength $values] CPU lines"
    }
    return [lindex $values 0]
}

# A deck records its CPU line in cpu_seconds.txt beside its run.log (bench/cpu_time.tcl), and a
# command bench prints its own in command.log.
proc run_cpu_seconds {run log} {
    if {[file tail $log] eq "run.log"} {
        set log [file join $run cpu_seconds.txt]
    }
    return [cpu_seconds [read_text $log] $log]
}

# One row a run: configuration, part (the path down to its spec folder), bench, run, wall, CPU
proc collect {folders} {
    set rows {}
    foreach folder $folders {
        if {![file isdirectory $folder]} {
            error "$folder is not a folder"
        }
        set folder [file normalize $folder]
        set configuration [file tail $folder]
        set specs [spec_folders $folder]
        if {[llength $specs] == 0} {
            error "no spec folder below $folder"
        }
        foreach spec $specs {
            set part [file dirname [string range $spec [string length $folder] end]]
            set part [string trim $part /]
            foreach bench [folder_entries $spec] {
                if {[file type $bench] ne "directory"} {
                    continue
                }
                set runs {}
                foreach path [folder_entries $bench] {
                    if {[file type $path] eq "directory"} {
                        lappend runs $path
                    }
                }
                if {[llength $runs] == 0} {
                    error "$bench holds no run folder"
                }
                foreach run $runs {
                    set log [run_log $run]
                    lappend rows [list $configuration $part [file tail $bench] [file tail $run] \
                        [wall_seconds $run $log] [run_cpu_seconds $run $log]]
                }
            }
        }
    }
    if {[llength $rows] == 0} {
        error "no bench run in [join $folders {, }]"
    }
    return $rows
}

# Each bench of a configuration and part: runs, longest wall, CPU summed
proc bench_totals {rows} {
    set totals [dict create]
    foreach row $rows {
        lassign $row configuration part bench run wall cpu
        set key [list $configuration $part $bench]
        if {![dict exists $totals $key]} {
            dict set totals $key [list 0 0 0.0]
        }
        lassign [dict get $totals $key] count longest sum
        dict set totals $key [list [incr count] [expr {max($longest, $wall)}] [expr {$sum + $cpu}]]
    }
    return $totals
}

proc print_times {rows} {
    puts "| Configuration | Part | Bench | Run | Wall (s) | CPU (s) |"
    puts "|---|---|---|---|---|---|"
    foreach row $rows {
        lassign $row configuration part bench run wall cpu
        puts [format "| %s | %s | %s | %s | %d | %.1f |" $configuration $part $bench $run $wall $cpu]
    }

    puts ""
    puts "| Configuration | Part | Bench | Runs | Longest wall (s) | CPU (s) |"
    puts "|---|---|---|---|---|---|"
    dict for {key total} [bench_totals $rows] {
        lassign $key configuration part bench
        lassign $total count longest sum
        puts [format "| %s | %s | %s | %d | %d | %.1f |" $configuration $part $bench $count $longest $sum]
    }

    set sum 0.0
    set longest ""
    foreach row $rows {
        set sum [expr {$sum + [lindex $row 5]}]
        if {$longest eq "" || [lindex $row 4] > [lindex $longest 4]} {
            set longest $row
        }
    }
    puts ""
    puts "runs = [llength $rows]"
    puts [format "cpu_seconds_total = %.1f" $sum]
    lassign $longest configuration part bench run wall
    puts "longest_wall_seconds = $wall ([join [concat $configuration $part $bench $run] /])"
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh bench/run_times.tcl FOLDER ?FOLDER ...?"
    exit 2
}
if {[catch {print_times [collect $argv]} message]} {
    puts stderr "run_times: $message"
    exit 1
}
