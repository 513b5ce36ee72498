# Block simulations at the corner that the model reads, shared by the model and lane benches

source [file join [file dirname [info script]] spice_run.tcl]
source [file join [file dirname [info script]] pi.tcl]

# frequency offset of the tracking runs, and the step of the sensitivity search
set tracking_ppm 200
set sensitivity_resolution_mvppd 1

proc figure {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "no figure $name in the output"
    }
    return $value
}

# Front-end AC and noise, the interpolator sweep, aperture, sampler thresholds and CAL rejection, in parallel.
# Each run has its own folder and one ngspice thread. Returns the figures the model needs.
proc run_blocks {dir header netlist corner} {
    global root
    set channel [file join $root spice/channel.sp]
    set decks {
        aperture sampler_aperture.sp {}
        sampler sampler.sp {}
        frontend_noise frontend_noise.sp channel
        frontend_ac frontend_ac.sp channel
        rx_term rx_term.sp {}
    }
    set started [clock milliseconds]
    set entries [list [sweep_entry [file join $dir pi] $header $netlist]]
    foreach {name bench extra} $decks {
        set folder [file join $dir $name]
        file mkdir $folder
        set includes [expr {$extra eq "channel" ? [list $channel] : {}}]
        set deck [compose_deck [file join $folder $name.sp] "$name at $corner" $header $netlist \
            [list [file join $root bench $bench]] $includes]
        set outputs [expr {$name eq "frontend_ac" ? [list frontend_ac.txt] : {}}]
        lappend entries [dict create name $name jobs [list [list $folder $name.log [list ngspice -b $name.sp]]] \
            finish [list block_checked $folder $name $outputs]]
    }
    run_entries $entries [parallel_limit]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    write_text [file join $dir pi pi.log] [sweep_figures [file join $dir pi] [header_vdd $header]]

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
    dict set result noise_rms_mv [figure $text noise_rms_mv]
    dict set result cal_rejection_db [figure $text cal_rejection_db]
    dict set result inl_deg [figure $pi inl_deg]
    dict set result skew_data_edge_ps [figure $pi skew_data_edge_ps]
    dict set result skew_half_ps [figure $pi skew_half_ps]
    return $result
}

# A deck's run is good when its log shows no failure and its data files are written
proc block_checked {folder name outputs} {
    cd $folder
    check_ngspice_log $name.sp $name.log
    foreach path $outputs {
        need_file $path
    }
}

# Untrimmed threshold and trim step of each sampler from the sampler bench without mismatch, so both
# halves take the same pair's figures
proc sampler_figures {text} {
    foreach name {offset_data_mv offset_edge_mv lsb_data_mv lsb_edge_mv} {
        set value [figure $text $name]
        if {![finite_number $value]} {
            error "the sampler bench gave $name = $value"
        }
        set $name $value
    }
    if {$lsb_data_mv <= 0 || $lsb_edge_mv <= 0} {
        error "the sampler bench gave a trim step that does not raise the threshold"
    }
    return [dict create offset [list $offset_data_mv $offset_edge_mv $offset_data_mv $offset_edge_mv] \
        lsb [list $lsb_data_mv $lsb_edge_mv $lsb_data_mv $lsb_edge_mv]]
}

# Version 2 loop table of the corner
proc write_table {python dir blocks corner path} {
    set sampler [sampler_figures [read_text [file join $dir sampler sampler.log]]]
    exec_logged [file rootname $path].log $python -m kudra.lane --frontend frontend_ac/frontend_ac.txt \
        --pi pi/pi_delays.txt --aperture-ps [dict get $blocks aperture_ps] \
        --aperture-edge-ps [dict get $blocks aperture_edge_ps] --table $path --corner $corner \
        --lsb-mv {*}[dict get $sampler lsb] --offset-mv {*}[dict get $sampler offset] \
        --cal-rejection-db [dict get $blocks cal_rejection_db] --noise-mv [dict get $blocks noise_rms_mv]
    need_file $path
    return $sampler
}

# Product start-up on the model: calibration, lock and the PRBS check. Returns its figures.
proc logic_startup {table folder offset} {
    global root
    set text [exec_logged $folder.log tclsh [file join $root tb/logic.tcl] startup $table $folder $offset]
    set result [dict create]
    foreach name {locked data_code edge_code pid_pol pid_wt pie_pol pie_wt trim_d0 trim_e0 trim_d1 trim_e1
            cal_flags prbs_errors} {
        dict set result $name [figure $text $name]
    }
    if {[dict get $result locked] != 1 || [dict get $result prbs_errors] != 0} {
        error "start-up on the model did not lock free of errors (see $folder.log)"
    }
    return $result
}

# Start-up at the default edge offset, then again at the offset the model chooses if that differs.
# Returns the start-up figures and the offset.
proc chosen_startup {python dir blocks table} {
    set startup [logic_startup $table [file join $dir startup16] 16]
    set text [statistical_eye $python $dir $blocks $table [trims_of $startup] {0 0} choose.log]
    set offset [figure $text edge_offset_chosen]
    if {$offset != 16} {
        set startup [logic_startup $table [file join $dir startup$offset] $offset]
    }
    return [list $startup $offset]
}

# Interpolator states of the edge code stepping from two codes below the lock to two above,
# through the product slew limiter. Two codes (31 ps) clear the spread of the rising crossings,
# which reaches about 30 ps at ss.
proc bracket_states {dir edge_code} {
    global root
    set below [expr {($edge_code + 62) % 64}]
    set above [expr {($edge_code + 2) % 64}]
    set text [exec_logged sequence.log tclsh [file join $root tb/logic.tcl] sequence $below $above [file join $dir logic]]
    set states {}
    foreach {match index pol wt} [regexp -all -inline -line {^state (\d+) pol=([01]+) wt=([01]+)$} $text] {
        lappend states $pol:$wt
    }
    if {[llength $states] < 2} {
        error "no slew sequence from edge code $below to $above"
    }
    return $states
}

proc trims_of {startup} {
    return [list [dict get $startup trim_d0] [dict get $startup trim_e0] [dict get $startup trim_d1] \
        [dict get $startup trim_e1]]
}

# Statistical eye at the trims and phase error range given, with one trim step of residual on every
# comparator; the edge offset is chosen when none is, and a resolution in mVppd adds the sensitivity search
proc statistical_eye {python dir blocks table trims spread log {offset {}} {plots {}} {title {}} {resolution {}}} {
    # the plotting command prints the same figures and draws the eye and bathtub as well
    set command [expr {$plots eq "" ? [list $python -m kudra.stateye] : [list $python -m kudra.plots stat-eye]}]
    lappend command --frontend frontend_ac/frontend_ac.txt --pi pi/pi_delays.txt \
        --aperture-ps [dict get $blocks aperture_ps] --aperture-edge-ps [dict get $blocks aperture_edge_ps] \
        --table $table --trims {*}$trims --spread-codes {*}$spread
    if {$offset ne ""} {
        lappend command --edge-offset $offset
    }
    if {$plots ne ""} {
        lappend command --plot-eye [lindex $plots 0] --plot-bathtub [lindex $plots 1] --title $title
    }
    if {$resolution ne ""} {
        lappend command --sensitivity --resolution-mvppd $resolution
    }
    return [exec_logged $log {*}$command]
}

# Phase error while tracking at both signs of the frequency offset, from the product logic on the model.
# The dither is taken about its mean, so each window spans the lag less and more half the peak-to-peak.
proc tracking_spread {dir table ppm offset} {
    global root
    set jobs {}
    foreach sign {+ -} {
        set folder [file join $dir track$sign]
        lappend jobs [list $folder track.log [list tclsh [file join $root tb/logic.tcl] track [file join $dir $table] $folder $sign$ppm $offset]]
    }
    run_parallel $jobs 2
    set low 0.0
    set high 0.0
    set result [dict create]
    foreach sign {+ -} {
        set text [read_text [file join $dir track$sign track.log]]
        if {[figure $text locked] != 1 || [figure $text prbs_errors] != 0} {
            error "the logic lost lock or made errors tracking $sign$ppm ppm (see track$sign/track.log)"
        }
        set pp [figure $text dither_codes_pp]
        set lag [figure $text lag_codes]
        set low [expr {min($low, $lag - $pp / 2.0)}]
        set high [expr {max($high, $lag + $pp / 2.0)}]
        dict set result dither_codes_pp$sign $pp
        dict set result lag_codes$sign $lag
        dict set result tracked_ppm$sign [figure $text tracking_ppm]
    }
    dict set result spread [list $low $high]
    return $result
}

# The model's figures at the lock: tracking at both signs of the frequency offset, then the
# statistical eye over that spread with the sensitivity search. Returns {tracking eye_text}.
proc model_figures {python dir blocks table startup offset title} {
    global tracking_ppm sensitivity_resolution_mvppd
    set tracking [tracking_spread $dir $table $tracking_ppm $offset]

    # A failed sensitivity search still shows the margin that made it fail
    if {[catch {statistical_eye $python $dir $blocks $table [trims_of $startup] [dict get $tracking spread] \
            eye.log $offset {stat_eye.png bathtub.png} $title $sensitivity_resolution_mvppd} text]} {
        if {[file exists eye.log]} {
            puts [string trimright [read_text eye.log]]
        }
        error $text
    }
    return [list $tracking $text]
}

proc print_tracking {tracking} {
    puts "tracking_ppm = [expr {min(abs([dict get $tracking tracked_ppm+]), abs([dict get $tracking tracked_ppm-]))}]"
    foreach name {dither_codes_pp+ lag_codes+ dither_codes_pp- lag_codes-} {
        puts "[string map {+ _plus - _minus} $name] = [dict get $tracking $name]"
    }
}
