# Block results shared by the benches of one sign-off run

# The cache lives in the run's own folder (the parent of spec/BENCH/CORNER), so every run
# starts without it. Outside such a folder there is no cache and each bench simulates alone.
# KUDRA_BLOCK_CACHE names another folder, for the tests.
proc cache_folder {} {
    if {[info exists ::env(KUDRA_BLOCK_CACHE)] && $::env(KUDRA_BLOCK_CACHE) ne ""} {
        return [file normalize $::env(KUDRA_BLOCK_CACHE)]
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        return ""
    }
    set parts [file split [file normalize $::env(SIGNOFF_DIR)]]
    if {[llength $parts] < 4 || [lindex $parts end-2] ne "spec"} {
        return ""
    }
    return [file join {*}[lrange $parts 0 end-3] block_cache]
}

proc text_hash {text} {
    return [lindex [exec sha256sum << $text] 0]
}

# SPICE lines without comments, with continuations joined and blanks around = removed
proc spice_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub -all {\s*=\s*} $line = line
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# subcircuit that an X line instantiates
proc instance_master {line} {
    set master ""
    foreach token [lrange [regexp -all -inline {\S+} $line] 1 end] {
        if {[string tolower $token] eq "params:"} {
            break
        }
        if {[string first = $token] < 0} {
            set master $token
        }
    }
    return [string tolower $master]
}

proc instance_masters {lines} {
    set masters {}
    foreach line $lines {
        if {[string match -nocase x* $line]} {
            lappend masters [instance_master $line]
        }
    }
    return $masters
}

# The part of a netlist that a simulation reaches from the given texts: lines outside any
# subcircuit, and every subcircuit instantiated from them, sorted by name. Cells that no
# deck instantiates do not change the result, so benches whose netlists differ only in
# them share one entry.
proc netlist_used {netlist others} {
    set top {}
    set blocks [dict create]
    set name ""
    foreach line [spice_lines $netlist] {
        if {$name eq "" && [regexp -nocase {^\.subckt\s+(\S+)} $line -> found]} {
            set name [string tolower $found]
            set body [list $line]
        } elseif {$name ne ""} {
            lappend body $line
            if {[regexp -nocase {^\.ends\M} $line]} {
                dict lappend blocks $name [join $body "\n"]
                set name ""
            }
        } else {
            lappend top $line
        }
    }
    if {$name ne ""} {
        error "the netlist ends inside .subckt $name"
    }

    set pending [instance_masters $top]
    foreach text $others {
        lappend pending {*}[instance_masters [spice_lines $text]]
    }
    set reached [dict create]
    while {[llength $pending] > 0} {
        set pending [lassign $pending master]
        if {[dict exists $reached $master] || ![dict exists $blocks $master]} {
            continue
        }
        dict set reached $master 1
        foreach block [dict get $blocks $master] {
            lappend pending {*}[instance_masters [split $block "\n"]]
        }
    }
    set kept $top
    foreach master [lsort [dict keys $reached]] {
        lappend kept {*}[dict get $blocks $master]
    }
    return [join $kept "\n"]
}

# Key of one block result: its decks with every include replaced by what it holds (the netlist
# by its used part), the scripts that run and read it, and the corner's variables. Paths differ
# between benches and are left out.
proc block_key {name decks netlist sources} {
    set netlist [file normalize $netlist]
    set parts [list entry $name]
    foreach deck $decks {
        set text [read_text $deck]
        set includes [lmap {line path} [regexp -all -inline -line -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $text] {
            set path
        }]
        set others [list $text]
        foreach path $includes {
            if {[file normalize $path] ne $netlist} {
                lappend others [read_text $path]
            }
        }
        foreach path $includes {
            if {[file normalize $path] eq $netlist} {
                set content [netlist_used [read_text $path] $others]
            } else {
                set content [read_text $path]
            }
            set text [string map [list $path "sha256:[text_hash $content]"] $text]
        }
        lappend parts deck $text
    }
    foreach path [lsort -unique $sources] {
        lappend parts source [file tail $path] [read_text $path]
    }
    foreach variable [lsort [array names ::env SIGNOFF_*]] {
        if {$variable ni {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}} {
            lappend parts $variable $::env($variable)
        }
    }
    return [text_hash [join $parts "\n\x1e\n"]]
}

# Entry states: a finished entry is a folder holding "complete" with its key, renamed into
# place in one step; a failed one is a file with the message. The lock is a folder that
# mkdir creates for one bench only, and holds the owner's process id.
proc entry_paths {cache name key} {
    set base [file join $cache $name-$key]
    return [dict create base $base lock $base.lock failed $base.failed part $base.part]
}

proc entry_complete {paths key} {
    set marker [file join [dict get $paths base] complete]
    if {![file isfile $marker]} {
        return 0
    }
    return [expr {[string trim [read_text $marker]] eq $key}]
}

proc write_atomic {path text} {
    set temporary $path.[pid].tmp
    set handle [open $temporary w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $temporary $path
}

# done, failed, or mine once the lock is held; wait when another bench holds it
proc entry_claim {paths key} {
    if {[entry_complete $paths $key]} {
        return done
    }
    if {[file exists [dict get $paths failed]]} {
        return failed
    }
    # Tcl's own file mkdir succeeds on a folder that exists, so it can't serve as the lock.
    if {[catch {exec mkdir [dict get $paths lock]}]} {
        return wait
    }
    write_atomic [file join [dict get $paths lock] owner] "[pid] [pwd]\n"

    # Another bench may have finished between the first look and the lock.
    if {[entry_complete $paths $key]} {
        file delete -force [dict get $paths lock]
        return done
    }
    if {[file exists [dict get $paths failed]]} {
        file delete -force [dict get $paths lock]
        return failed
    }
    file delete -force [dict get $paths base] [dict get $paths part]
    return mine
}

proc entry_items {folder patterns} {
    set items {}
    foreach pattern $patterns {
        lappend items {*}[glob -nocomplain -directory $folder $pattern]
    }
    return [lsort -unique $items]
}

proc entry_publish {paths key folder patterns} {
    set part [dict get $paths part]
    file delete -force $part
    file mkdir $part
    foreach path [entry_items $folder $patterns] {
        file copy $path $part
    }
    write_atomic [file join $part complete] "$key\n"
    file rename $part [dict get $paths base]
    file delete -force [dict get $paths lock]
}

proc entry_fail {paths message} {
    write_atomic [dict get $paths failed] "$message\n"
    file delete -force [dict get $paths part] [dict get $paths lock]
}

proc failure_text {paths} {
    return [string trim [read_text [dict get $paths failed]]]
}

proc process_alive {id} {
    return [file isdirectory /proc/$id]
}

# Like entry_claim, but a producer that ended without finishing or failing its entry (killed
# by a time-out) fails the waiting bench at once rather than at its own time-out.
proc entry_poll {paths key name} {
    set state [entry_claim $paths $key]
    if {$state ne "wait"} {
        return $state
    }
    set owner [file join [dict get $paths lock] owner]
    if {[file isfile $owner] && ![catch {read_text $owner} text]} {
        lassign $text id folder
        if {[string is integer -strict $id] && ![process_alive $id]} {
            after 500
            if {[entry_complete $paths $key]} {
                return done
            }
            if {[file exists [dict get $paths failed]]} {
                return failed
            }
            error "block $name: the bench computing it in $folder ended without a result"
        }
    }
    return wait
}

proc entry_fetch {paths folder patterns} {
    file mkdir $folder
    foreach path [entry_items $folder $patterns] {
        file delete -force $path
    }
    foreach path [glob -nocomplain -directory [dict get $paths base] *] {
        if {[file tail $path] ne "complete"} {
            file copy -force $path $folder
        }
    }
}

# what of an entry's folder belongs to it: files, a list of patterns, else everything
proc entry_files {entry} {
    if {[dict exists $entry files]} {
        return [dict get $entry files]
    }
    return *
}

# Obtains block results. Each entry is a dict: name, folder (the bench's own copy), decks
# (for the key), sources, jobs {folder log command}, finish (run after the jobs, it errors
# when the result is bad) and optionally files (patterns in its folder that make the result).
# An entry is claimed only when this bench has a free run for it, so the benches that start
# together share the work, and one that holds a lock never waits for another bench. Every
# entry is published or failed before an error is raised.
proc obtain_blocks {entries netlist limit} {
    set cache [cache_folder]
    if {$cache ne ""} {
        file mkdir $cache
    }
    set home [pwd]
    set byname [dict create]
    foreach entry $entries {
        set name [dict get $entry name]
        if {$cache ne ""} {
            set key [block_key $name [dict get $entry decks] $netlist [dict get $entry sources]]
            dict set entry key $key
            dict set entry paths [entry_paths $cache $name $key]
        }
        dict set byname $name $entry
    }

    set pending [dict keys $byname]
    set queue {}
    set left [dict create]
    set errors {}
    set ::parallel_running 0
    array unset ::parallel_status
    while {[llength $pending] > 0 || [llength $queue] > 0 || $::parallel_running > 0} {
        set still {}
        foreach name $pending {
            set entry [dict get $byname $name]
            if {$::parallel_running + [llength $queue] >= $limit} {
                lappend still $name
                continue
            }
            if {$cache eq ""} {
                set state mine
            } elseif {[catch {entry_poll [dict get $entry paths] [dict get $entry key] $name} state]} {
                lappend errors $state
                continue
            }
            switch $state {
                done {
                    entry_fetch [dict get $entry paths] [dict get $entry folder] [entry_files $entry]
                }
                failed {
                    lappend errors "block $name failed in another bench: [failure_text [dict get $entry paths]]"
                }
                mine {
                    foreach job [dict get $entry jobs] {
                        lappend queue [list $name {*}$job]
                    }
                    dict set left $name [llength [dict get $entry jobs]]
                }
                wait {
                    lappend still $name
                }
            }
        }
        set pending $still

        while {$::parallel_running < $limit && [llength $queue] > 0} {
            set queue [lassign $queue job]
            lassign $job name folder log command
            if {[catch {start_job $home $folder $log $command $name} message]} {
                cd $home
                set ::parallel_entry([file join $folder $log]) $name
                set ::parallel_status([file join $folder $log]) $message
            }
        }

        # A job's end writes the counter; so does the tick that looks at other benches' entries.
        if {$::parallel_running > 0} {
            set tick [after 2000 {set ::parallel_running $::parallel_running}]
            vwait ::parallel_running
            after cancel $tick
        } elseif {[llength $queue] == 0 && [llength $pending] > 0} {
            after 1000
        }

        foreach log [array names ::parallel_status] {
            set name $::parallel_entry($log)
            dict incr left $name -1
            if {[dict get $left $name] == 0} {
                set message [entry_finish [dict get $byname $name] $home]
                if {$message ne ""} {
                    lappend errors "block $name failed: $message"
                }
            }
            set ::parallel_done($log) $::parallel_status($log)
            unset ::parallel_status($log)
        }
    }
    array unset ::parallel_done
    array unset ::parallel_entry
    if {[llength $errors] > 0} {
        error [join $errors "\n"]
    }
}

proc start_job {home folder log command name} {
    file mkdir $folder
    cd $folder
    set channel [open |[concat $command [list 2>@1]] r]
    cd $home
    set output [open [file join $folder $log] w]
    set ::parallel_entry([file join $folder $log]) $name
    fconfigure $channel -blocking 0
    fileevent $channel readable [list parallel_ended $channel $output [file join $folder $log]]
    incr ::parallel_running
}

# Checks an entry whose jobs have all ended, publishes it or its failure, and returns the failure
proc entry_finish {entry home} {
    set message ""
    foreach job [dict get $entry jobs] {
        lassign $job folder log
        set path [file join $folder $log]
        set status [expr {[info exists ::parallel_status($path)] ? $::parallel_status($path) : $::parallel_done($path)}]
        if {$status ne "ok"} {
            set message "$path: $status"
            break
        }
    }
    if {$message eq "" && [catch {{*}[dict get $entry finish]} failure]} {
        set message $failure
    }
    cd $home
    if {[dict exists $entry paths]} {
        if {$message eq ""} {
            entry_publish [dict get $entry paths] [dict get $entry key] [dict get $entry folder] [entry_files $entry]
        } else {
            entry_fail [dict get $entry paths] $message
        }
    }
    return $message
}
