# How many of a bench's waiting jobs to start, from the runnable tasks in /proc/loadavg

# The machine's online processors, which /proc/loadavg counts against. nproc is not used, because
# it follows OMP_NUM_THREADS, which signoff sets to a bench's own share of one core.
proc machine_cores {} {
    if {![info exists ::machine_cores]} {
        set cores [exec getconf _NPROCESSORS_ONLN]
        if {![regexp {^[0-9]+$} $cores] || $cores < 1} {
            error "getconf _NPROCESSORS_ONLN gave '$cores'"
        }
        set ::machine_cores $cores
    }
    return $::machine_cores
}

# Cores that no runnable task holds. The process that reads the file is runnable itself, so it
# doesn't count.
proc spare_cores {loadavg cores} {
    if {![regexp {^\s*[0-9]+\.[0-9]+\s+[0-9]+\.[0-9]+\s+[0-9]+\.[0-9]+\s+([0-9]+)/([0-9]+)\s+[0-9]+\s*$} \
            $loadavg -> runnable tasks]} {
        error "unreadable /proc/loadavg: '[string range $loadavg 0 80]'"
    }
    scan $runnable %d runnable
    scan $tasks %d tasks
    if {$runnable < 1 || $runnable > $tasks} {
        error "/proc/loadavg gives $runnable runnable of $tasks tasks"
    }
    return [expr {max(0, $cores - ($runnable - 1))}]
}

# A bench always runs `least` jobs (one unless it says more). Past that it starts jobs only onto
# cores that were spare in every recent sample, because a task that sleeps for a moment (on a disk
# read, say) is missing from one.
proc jobs_to_start {samples cores running waiting cap {least 1}} {
    if {[llength $samples] == 0} {
        error "no /proc/loadavg sample"
    }
    set spare $cores
    foreach sample $samples {
        set spare [expr {min($spare, [spare_cores $sample $cores])}]
    }
    if {$waiting == 0} {
        return 0
    }
    if {![string is integer -strict $least] || $least < 1} {
        error "jobs_to_start: least must be a whole number of at least 1, got '$least'"
    }
    set count [expr {min($spare, $cap - $running, $waiting)}]
    set count [expr {max($count, min($least, $cap, $running + $waiting) - $running)}]
    return [expr {max(0, $count)}]
}

proc loadavg_sample {} {
    if {[catch {open /proc/loadavg} handle]} {
        error "can't read /proc/loadavg: $handle"
    }
    set text [read $handle]
    close $handle
    return $text
}
