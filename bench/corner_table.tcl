#!/usr/bin/env tclsh
# Copies the loop table of a model bench run into tests/cases/logic for the logic bench
# Usage: tclsh bench/corner_table.tcl CORNER [RUN_FOLDER]

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh bench/corner_table.tcl CORNER \[RUN_FOLDER\]"
    exit 2
}
set corner [lindex $argv 0]
set run [file join $root build/signoff/kudra.sim.model/spec/model $corner]
if {[llength $argv] == 2} {
    set run [file normalize [lindex $argv 1]]
}
set source [file join $run cdr_table.txt]
if {![file readable $source]} {
    puts stderr "no table at $source; run signoff sim signoff/kudra.toml model --corner $corner first"
    exit 1
}

set handle [open $source]
set text [read $handle]
close $handle
if {![regexp -line "^corner $corner\$" $text]} {
    puts stderr "$source is not the table of $corner"
    exit 1
}

# the tree at the time of the copy, marked when it holds changes outside the tables
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
if {[string trim [exec git -C $root status --porcelain --untracked-files=no -- . :!tests/cases/logic]] ne ""} {
    append commit " with uncommitted changes"
}
set date [clock format [file mtime $source] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

set target [file join $root tests/cases/logic table_$corner.txt]
set handle [open $target w]
puts $handle "# Generated file: do not edit. Written by tclsh bench/corner_table.tcl $corner"
puts $handle "# from the model bench run signoff sim signoff/kudra.toml model --corner $corner"
puts $handle "# made $date on the schematic netlists (estimated wire loads) of commit $commit"
puts -nonewline $handle $text
close $handle
puts "wrote $target"
