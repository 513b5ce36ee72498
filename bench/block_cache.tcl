# Block results shared by the benches of one sign-off run

# The cache lives in the run's own folder (the parent of spec/BENCH/CORNER), so every run
# starts without it. Outside such a folder there is no cache and each bench simulates alone.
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

# Waits for another bench's result. A producer that ended without finishing or failing its
# entry (killed by a time-out) fails the wait instead of leaving it to the bench's own time-out.
proc entry_wait {paths key name} {
    set owner [file join [dict get $paths lock] owner]
    while {1} {
        if {[entry_complete $paths $key]} {
            return
        }
        if {[file exists [dict get $paths failed]]} {
            error "block $name failed in another bench: [failure_text $paths]"
        }
        if {[file isfile $owner] && ![catch {read_text $owner} text]} {
            lassign $text id folder
            if {[string is integer -strict $id] && ![process_alive $id]} {
                after 500
                if {![entry_complete $paths $key] && ![file exists [dict get $paths failed]]} {
                    error "block $name: the bench computing it in $folder ended without a result"
                }
                continue
            }
        } elseif {![file exists [dict get $paths lock]]} {
            set state [entry_claim $paths $key]
            if {$state eq "mine"} {
                return mine
            }
            continue
        }
        after 1000
    }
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

# Obtains block results. Each entry is a dict: name, folder (the bench's own copy), decks
# (for the key), sources, jobs {folder log command}, finish (run after the jobs, it errors
# when the result is bad) and optionally files (patterns in the folder that make the result). This bench's own entries run first in
# one pool; only then does it wait for those of other benches, so no two benches wait on
# each other. Every entry is finished or failed before any error is raised.
proc obtain_blocks {entries netlist limit} {
    set cache [cache_folder]
    if {$cache ne ""} {
        file mkdir $cache
    }
    set errors {}
    set mine {}
    set waiting {}
    set states [dict create]
    foreach entry $entries {
        set name [dict get $entry name]
        if {$cache eq ""} {
            lappend mine $name
            continue
        }
        set key [block_key $name [dict get $entry decks] $netlist [dict get $entry sources]]
        set paths [entry_paths $cache $name $key]
        dict set states $name [dict create key $key paths $paths]
        switch [entry_claim $paths $key] {
            done { entry_fetch $paths [dict get $entry folder] [entry_files $entry] }
            failed { lappend errors "block $name failed in another bench: [failure_text $paths]" }
            mine { lappend mine $name }
            wait { lappend waiting $name }
        }
    }

    while {[llength $mine] > 0 || [llength $waiting] > 0} {
        if {[llength $mine] > 0} {
            set errors [concat $errors [produce_blocks $entries $mine $states $limit]]
        }
        set mine {}
        foreach name $waiting {
            set entry [entry_named $entries $name]
            set state [dict get $states $name]
            if {[catch {entry_wait [dict get $state paths] [dict get $state key] $name} result]} {
                lappend errors $result
            } elseif {$result eq "mine"} {
                lappend mine $name
            } else {
                entry_fetch [dict get $state paths] [dict get $entry folder] [entry_files $entry]
            }
        }
        set waiting {}
    }
    if {[llength $errors] > 0} {
        error [join $errors "\n"]
    }
}

# what of an entry's folder belongs to it: files, a list of patterns, else everything
proc entry_files {entry} {
    if {[dict exists $entry files]} {
        return [dict get $entry files]
    }
    return *
}

proc entry_named {entries name} {
    foreach entry $entries {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "no block entry $name"
}

proc produce_blocks {entries names states limit} {
    set jobs {}
    foreach name $names {
        lappend jobs {*}[dict get [entry_named $entries $name] jobs]
    }
    set home [pwd]
    if {[catch {run_parallel_status $jobs $limit} status]} {
        set message $status
        set status [dict create]
        foreach job $jobs {
            lassign $job folder log
            dict set status [file join $folder $log] $message
        }
    }
    cd $home
    set errors {}
    foreach name $names {
        set entry [entry_named $entries $name]
        set message ""
        foreach job [dict get $entry jobs] {
            lassign $job folder log
            set result [dict get $status [file join $folder $log]]
            if {$result ne "ok"} {
                set message "[file join $folder $log]: $result"
                break
            }
        }
        if {$message eq "" && [catch {{*}[dict get $entry finish]} failure]} {
            set message $failure
        }
        cd $home
        if {[dict exists $states $name]} {
            set state [dict get $states $name]
            if {$message eq ""} {
                entry_publish [dict get $state paths] [dict get $state key] [dict get $entry folder] \
                    [entry_files $entry]
            } else {
                entry_fail [dict get $state paths] $message
            }
        }
        if {$message ne ""} {
            lappend errors "block $name failed: $message"
        }
    }
    return $errors
}
