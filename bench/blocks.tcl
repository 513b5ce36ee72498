# Block simulations at the corner that the model reads, shared by the model and lane benches

proc figure {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "no figure $name in the output"
    }
    return $value
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Front-end AC and noise, interpolators, aperture, sampler thresholds and CAL rejection, in parallel.
# Each run has its own folder and one ngspice thread. Returns the figures the model needs.
proc run_blocks {dir header netlist corner} {
    global root
    set channel [file join $root spice/channel.sp]
    set decks {
        frontend_ac frontend_ac.sp channel
        frontend_noise frontend_noise.sp channel
        aperture sampler_aperture.sp {}
        sampler sampler.sp {}
        rx_term rx_term.sp {}
    }
    set jobs {}
    foreach {name bench extra} $decks {
        set folder [file join $dir $name]
        file mkdir $folder
        set includes [expr {$extra eq "channel" ? [list $channel] : {}}]
        compose_deck [file join $folder $name.sp] "$name at $corner" $header $netlist \
            [list [file join $root bench $bench]] $includes
        lappend jobs [list $folder $name.log [list ngspice -b $name.sp]]
    }
    lappend jobs [list [file join $dir pi] pi.log [list tclsh [file join $root bench/pi.tcl] [file join $dir pi] $header $netlist]]

    set started [clock milliseconds]
    run_parallel $jobs [parallel_limit]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set text {}
    foreach {name bench extra} $decks {
        cd [file join $dir $name]
        append text [check_ngspice_log $name.sp $name.log] "\n"
        cd $dir
    }
    need_file frontend_ac/frontend_ac.txt
    need_file pi/pi_delays.txt
    set pi [read_text [file join $dir pi pi.log]]

    set result [dict create blocks_seconds $seconds]
    dict set result aperture_ps [figure $text aperture_ps]
    dict set result aperture_edge_ps [figure $text aperture_edge_ps]
    dict set result noise_mv [figure $text noise_rms_mv]
    dict set result cal_rejection_db [figure $text cal_rejection_db]
    dict set result inl_deg [figure $pi inl_deg]
    dict set result skew_data_edge_ps [figure $pi skew_data_edge_ps]
    dict set result skew_half_ps [figure $pi skew_half_ps]
    return $result
}

# ngspice runs at once inside one bench
proc parallel_limit {} {
    if {[info exists ::env(KUDRA_SPICE_JOBS)] && [string is integer -strict $::env(KUDRA_SPICE_JOBS)]} {
        return [expr {max(1, $::env(KUDRA_SPICE_JOBS))}]
    }
    return 3
}
