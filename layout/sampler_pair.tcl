# sampler_pair layout for Magic, run in batch from the project root by make layout

set ports {INP INN DCK ECK TD[6] TD[5] TD[4] TD[3] TD[2] TD[1] TD[0]
           TE[6] TE[5] TE[4] TE[3] TE[2] TE[1] TE[0] D DB E EB VDD VSS}
set gds_path build/layout/sampler_pair.gds

# geometry helpers
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Via pads: h and v put the 0.05 um end caps across or along, the others also reach the
# minimum metal area on their own. Above Metal1 the side enclosure is 0.005 um, so the
# pads there are as wide as a 0.2 um wire.
array set pad_size {
    h {0.145 0.105}  v {0.105 0.145}  w {0.25 0.105}
    H {0.375 0.105}  V {0.105 0.375}  S {0.2 0.2}
}

proc pad {layer x y style} {
    lassign $::pad_size($style) dx dy
    if {$layer ne "metal1"} {
        if {$dx == 0.105} {set dx 0.1}
        if {$dy == 0.105} {set dy 0.1}
    }
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# one cut from metal level to level+1
proc via {level x y {lower h} {upper h}} {
    pad metal$level $x $y $lower
    pad metal[expr {$level + 1}] $x $y $upper
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# stacked cuts, one pad style per metal
proc stack {x y from to styles} {
    for {set level $from} {$level < $to} {incr level} {
        set index [expr {$level - $from}]
        via $level $x $y [lindex $styles $index] [lindex $styles [expr {$index + 1}]]
    }
}

proc polycontact {x y} {
    pad metal1 $x $y w
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# kit device at its leftmost contact column x and active bottom y
proc device {name type w l nf x y gate} {
    set topc [expr {$gate eq "top"}]
    set botc [expr {$gate eq "bottom"}]
    set pmos [string match *pmos $type]
    set dx [expr {$pmos ? 0.46 : 0.15}]
    if {$botc} {set dy 0.37} elseif {$pmos} {set dy 0.31} else {set dy 0.18}
    box values [snap [expr {$x - $dx}]] [snap [expr {$y - $dy}]] \
        [snap [expr {$x - $dx}]] [snap [expr {$y - $dy}]]
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 topc $topc botc $botc \
        conn_gates 0 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0
    if {[instance list exists $name] eq ""} {
        error "device generator did not place $name"
    }
}

# Trim DAC arrays
#
# Each side keeps its 63 stacks in 8 row pairs of 8 columns, a bit row (gates T[k]) facing
# a select row (gates sa or sb). Odd columns carry ma<k>/mb<k> across the pair and even
# columns carry xa/xb on the bit row and tail on the select row, so a weight always takes
# whole pairs of fingers and neighbouring weights share only xa/xb and tail.
#
# The xa/xb contacts rise on Metal1 to a bus between two facing bit rows, and the trunk runs
# up the innermost column, where no m-node comb reaches. A bus over the bit row, or a trunk
# over the odd columns, couples the m-nodes into xa/xb. The selected side's m-nodes fall with
# tail when the comparator fires, so that coupling pulls only the selected side's x node and
# moves the threshold with the sign bit.

set pitch 0.84
set inner 0.6
proc contact_x {side j} {return [expr {$side * ($::inner + $j * $::pitch)}]}
proc gate_x {side j} {return [expr {$side * ($::inner + ($j + 0.5) * $::pitch)}]}

# row pair: select row y, bit row y, {weight first finger count} ...
set row_pairs {
    1 1.50  2.24  {{5 0 8}}
    2 3.82  3.08  {{5 0 8}}
    3 4.59  5.33  {{5 0 8}}
    4 6.91  6.17  {{5 0 8}}
    5 7.68  8.42  {{4 0 8}}
    6 10.00 9.26  {{4 0 8}}
    7 10.77 11.51 {{3 0 8}}
    8 13.57 12.83 {{2 0 4} {1 4 2} {0 6 1}}
}
# select gate bars (sa, sb) and bit gate bars {y weight first last joined}
set select_bars {1.115 4.205 7.295 10.385 13.955}
set bit_bars {
    {2.66 5 0 7 1} {5.75 5 0 7 1} {8.84 4 0 7 1} {11.93 3 0 7 1}
    {12.41 2 0 3 1} {12.41 1 4 5 0} {12.41 0 6 6 0}
}
# trim bit lines on Metal4 (T5 joins its two bars with Metal3 at the axis)
array set bit_line_y {5 2.66 4 8.84 3 11.93 2 12.41 1 12.89 0 13.37 6 13.85}
# xa/xb buses on Metal2 {y row pairs}, over the bit bars between facing bit rows
set x_buses {2.66 {1 2} 5.75 {3 4} 8.84 {5 6} 12.17 {7 8}}
set x_jog_y 14.1
set ma_link_x 7.8
set select_trunk_x 8.3
# tail guard on Metal1 between the outer xa/xb contacts and the select trunk
set guard_x 7.8
set edge_x 9.3

# Bit line drivers
#
# Each magnitude bit reaches its gates through a kit buffer, in a column of kit cells outside
# the ring on the comparator's outer side. The cells are turned a quarter (270), so the row runs
# up the column, VSS faces the ring and VDD the outer edge. Inputs leave on Metal2 to the port
# edge, and each output rises to Metal3, runs to its bit line's height and joins the Metal4 line
# at the ring.
#
# The column keeps 0.6 um from the ring and reaches it on Metal1 only. Where the cells' own
# substrate contacts overlapped the ring's, Magic wrote contacts that parent and child disagreed on.

set column_x [expr {-$edge_x - 0.6 - 3.78}]
set outer_x [expr {$column_x - 0.52}]

# weight, kit cell, bottom of the cell, A and X pin rectangles of the cell as the kit draws it
set drivers {
    5 sg13g2_buf_8 0.3   {0.57 1.5 1.51 1.865}  {5.26 1.55 5.95 1.815}
    4 sg13g2_buf_4 6.54  {2.7 1.475 3.15 1.885} {0.32 1.525 1.005 1.84}
    3 sg13g2_buf_2 10.38 {1.755 1.49 2.14 1.87} {0.67 1.52 1.235 1.85}
    2 sg13g2_buf_1 12.78 {0.285 1.93 0.68 2.26} {1.3 2.02 1.6 3.18}
    1 sg13g2_buf_1 14.70 {0.285 1.93 0.68 2.26} {1.3 2.02 1.6 3.18}
    0 sg13g2_buf_1 16.62 {0.285 1.93 0.68 2.26} {1.3 2.02 1.6 3.18}
}
# Metal3 tracks of the buf_1 outputs from the column's edge, so that they pass each other
array set driver_track {2 1.6 1 1.155 0 0.71}
# port height of each bit, set in draw_drivers
array set driver_port_y {}

# Centre of a kit cell pin rectangle after the quarter turn at the column, on a 0.01 um grid.
# A via centred on the 0.005 um grid can snap to 0.205 um, and Magic then writes no cut.
proc turned_centre {bottom rectangle} {
    lassign $rectangle x1 y1 x2 y2
    set x [expr {$::column_x + 3.78 - ($y1 + $y2) / 2.0}]
    set y [expr {$bottom + ($x1 + $x2) / 2.0}]
    return [list [expr {round($x * 100) / 100.0}] [expr {round($y * 100) / 100.0}]]
}

proc draw_drivers {} {
    foreach {weight cell bottom a_pin x_pin} $::drivers {
        box values [snap $::column_x] [snap $bottom] [snap $::column_x] [snap $bottom]
        getcell $cell 270
        identify xbuf$weight

        # input to the port edge
        lassign [turned_centre $bottom $a_pin] x y
        via 1 $x $y v h
        hwire metal2 $::outer_x $x $y 0.2
        set ::driver_port_y($weight) $y

        # Output up to Metal3, along its track to the line, across on Metal4 to the ring. The
        # buf_1 output is a bar across the column, so its track can sit anywhere along it.
        lassign [turned_centre $bottom $x_pin] x y
        if {[string match *buf_1 $cell]} {
            set x [expr {$::column_x + $::driver_track($weight)}]
        }
        via 1 $x $y v V
        via 2 $x $y V v
        set line_y $::bit_line_y($weight)
        vwire metal3 $x [expr {min($y, $line_y) - 0.145}] [expr {max($y, $line_y) + 0.145}] 0.2
        via 3 $x $line_y v h
        hwire metal4 [expr {$x - 0.1}] [expr {-$::edge_x}] $line_y 0.2
    }

    # sign line on to the port edge
    hwire metal4 $::outer_x [expr {-$::edge_x}] $::bit_line_y(6) 0.2

    # VSS rail of the column across to the ring
    rect metal1 [expr {$::column_x + 3.78}] 0.3 [expr {-$::edge_x}] 18.54

    # VDD rail of the column up to the VDD strap
    vwire metal1 $::column_x 18.0 [expr {$::vdd_rail + 0.3}] 0.44
    stack $::column_x $::vdd_rail 1 5 {h S S S h}
}

proc trim_device {name side row j0 n} {
    foreach {pair select bit groups} $::row_pairs {
        if {$pair == $row} break
    }
    set y [expr {[string match MT* $name] ? $bit : $select}]
    if {$side > 0} {set first $j0} else {set first [expr {$j0 + $n}]}
    device $name sg13_lv_nmos 0.15 0.4 $n [contact_x $side $first] [expr {$y - 0.075}] none
}

proc trim_wiring {side} {
    foreach {pair select bit groups} $::row_pairs {
        lassign [row_pair $pair] select bit last
        set d [expr {$bit > $select ? 1 : -1}]
        set tail_y [tail_bus_y $select $bit]
        set comb [comb_y $select $bit]

        # Tail: stubs from the select row to arms that carry shields over the bit-row gates, between
        # each xa/xb contact and m-node contact (63 fingers facing 0.58 um apart add up to about
        # 0.6 fF from each x node to its m-nodes). The tail bus hangs from the shields, close to
        # the bit row, and tail teeth cover the m-node contacts there, so that the xa/xb bus does
        # not see them.
        set open [open_gates $pair]
        for {set j 0} {$j <= $last} {incr j 2} {
            vwire metal1 [contact_x $side $j] [expr {$select - 0.08 * $d}] [expr {$bit - 0.265 * $d}] 0.21
        }
        for {set j 0} {$j < $last} {incr j} {
            if {$j in $open} continue
            set x [gate_x $side $j]
            set even [expr {$j % 2 ? $j + 1 : $j}]
            hwire metal1 [contact_x $side $even] $x [expr {$bit - 0.34 * $d}] 0.16
            vwire metal1 $x [expr {$bit - 0.42 * $d}] [expr {$bit + 0.09 * $d}] 0.16
            via 1 $x $tail_y v h
        }
        set x_end [contact_x $side [expr {$last - $last % 2}]]
        hwire metal2 [expr {$side * ($::inner - 0.145)}] [expr {$x_end + $side * 0.145}] $tail_y 0.2
        hwire metal2 $x_end [expr {$side * $::guard_x}] $tail_y 0.2
        via 1 [expr {$side * $::guard_x}] $tail_y v h
        for {set j 1} {$j <= $last} {incr j 2} {
            if {[expr {$j - 1}] in $open} continue
            set x [contact_x $side $j]
            rect metal2 [expr {$x - 0.2}] [expr {$tail_y + 0.1 * $d}] [expr {$x + 0.2}] [expr {$bit + 0.11 * $d}]
        }

        # Middle nodes: straps across the pair, and one comb per weight on Metal2 beyond the
        # select row, where the tail bus screens it from the xa/xb bus. The comb keeps 0.47 um
        # from the tail bus, because floating middle nodes that follow tail fall below ground
        # at ff and turn the off bit devices on.
        for {set j 1} {$j <= $last} {incr j 2} {
            vwire metal1 [contact_x $side $j] [expr {$comb - 0.145 * $d}] [expr {$bit + 0.08 * $d}] 0.21
        }
        foreach group $groups {
            lassign $group weight j0 n
            set odd_first [expr {$j0 + 1}]
            set odd_last [expr {$j0 + $n - (($n % 2) ? 0 : 1)}]
            if {$weight < 4 && $odd_last == $odd_first} continue
            for {set j $odd_first} {$j <= $odd_last} {incr j 2} {
                via 1 [contact_x $side $j] $comb v h
            }
            set x1 [expr {[contact_x $side $odd_first] - $side * 0.145}]
            if {$weight >= 4} {
                hwire metal2 $x1 [expr {$side * $::ma_link_x}] $comb 0.2
                via 2 [expr {$side * $::ma_link_x}] $comb h v
            } else {
                hwire metal2 $x1 [expr {[contact_x $side $odd_last] + $side * 0.145}] $comb 0.2
            }
        }

        # gate fingers out to their bars
        set select_bar [nearest_bar $select $::select_bars]
        set bit_bar [nearest_bar $bit [lsort -unique [lmap bar $::bit_bars {lindex $bar 0}]]]
        for {set j 0} {$j < $last} {incr j} {
            set x [gate_x $side $j]
            vwire poly $x $select $select_bar 0.4
            vwire poly $x $bit $bit_bar 0.4
        }
    }

    # Select bars, contacted only at the select trunk. A Metal1 strap along each bar would
    # leave no room for the middle-node straps to reach their combs.
    set trunk [expr {$side * $::select_trunk_x}]
    foreach y $::select_bars {
        rect poly [expr {[gate_x $side 0] - $side * 0.2}] [expr {$y - 0.15}] \
            [expr {$trunk + $side * 0.15}] [expr {$y + 0.15}]
        rect pc [expr {$trunk - 0.08}] [expr {$y - 0.08}] [expr {$trunk + 0.08}] [expr {$y + 0.08}]
    }
    vwire metal1 $trunk [expr {[lindex $::select_bars 0] - 0.13}] [expr {$::vss_rail + 0.83}] 0.2
    set tails {}
    foreach {pair select bit groups} $::row_pairs {lappend tails [tail_bus_y $select $bit]}
    vwire metal1 [expr {$side * $::guard_x}] [expr {[tcl::mathfunc::min {*}$tails] - 0.145}] \
        [expr {[tcl::mathfunc::max {*}$tails] + 0.145}] 0.16

    # bit bars, one segment per weight, inner ones joined across the axis
    foreach bar $::bit_bars {
        lassign $bar y weight first last joined
        set x1 [expr {$joined ? 0 : [gate_x $side $first] - $side * 0.2}]
        rect poly $x1 [expr {$y - 0.15}] [expr {[gate_x $side $last] + $side * 0.2}] [expr {$y + 0.15}]
        if {!$joined} {
            # narrow Metal1 between the xa/xb stubs, and the via clear of the bus below
            set x [gate_x $side $first]
            set y_via [expr {$y + 0.21}]
            rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
            rect metal1 [expr {$x - 0.105}] [expr {$y - 0.13}] [expr {$x + 0.105}] [expr {$y_via + 0.145}]
            stack $x $y_via 1 3 {v H v}
            vwire metal3 $x [expr {$y_via - 0.145}] \
                [expr {max($::bit_line_y($weight) + 0.145, $y_via + 0.58)}] 0.2
            via 3 $x $::bit_line_y($weight) v h
        }
    }

    # ma5/mb5 and ma4/mb4 across their row pairs on Metal3
    foreach weight {5 4} {
        set combs {}
        foreach {pair select bit groups} $::row_pairs {
            if {[lindex $groups 0 0] != $weight} continue
            lappend combs [comb_y $select $bit]
        }
        vwire metal3 [expr {$side * $::ma_link_x}] [expr {[tcl::mathfunc::min {*}$combs] - 0.145}] \
            [expr {[tcl::mathfunc::max {*}$combs] + 0.145}] 0.2
    }

    # xa/xb: Metal1 from the bit-row contacts to the bus of the two facing rows
    foreach {bus rows} $::x_buses {
        set last_even 0
        for {set j 0} {$j <= 8} {incr j 2} {
            set low [expr {$bus - 0.145}]
            set high [expr {$bus + 0.145}]
            foreach row $rows {
                lassign [row_pair $row] select bit last
                if {$j > $last} continue
                set low [expr {min($low, $bit - 0.08)}]
                set high [expr {max($high, $bit + 0.08)}]
                set last_even $j
            }
            if {$high - $low < 0.3} continue
            set x [contact_x $side $j]
            vwire metal1 $x $low $high 0.26
            via 1 $x $bus v h
        }
        hwire metal2 [expr {$side * ($::inner - 0.145)}] \
            [expr {[contact_x $side $last_even] + $side * 0.145}] $bus 0.2
    }
}

# tail bus and middle-node comb of a row pair
proc tail_bus_y {select bit} {return [expr {$bit + ($bit > $select ? -0.2 : 0.2)}]}
proc comb_y {select bit} {return [expr {$select + ($bit > $select ? -0.13 : 0.13)}]}

# select y, bit y and last contact column of a row pair
proc row_pair {row} {
    foreach {pair select bit groups} $::row_pairs {
        if {$pair != $row} continue
        set last 0
        foreach group $groups {
            lassign $group weight j0 n
            set last [expr {max($last, $j0 + $n)}]
        }
        return [list $select $bit $last]
    }
    error "no row pair $row"
}

# Bit-row gates left without a shield: the first finger of a bar contacted beside the row,
# where the contact's Metal1 takes the shield's place
proc open_gates {row} {
    set open {}
    foreach {pair select bit groups} $::row_pairs {
        if {$pair != $row} continue
        foreach bar $::bit_bars {
            lassign $bar y weight first last joined
            if {$joined} continue
            foreach group $groups {
                if {[lindex $group 0] == $weight} {lappend open $first}
            }
        }
    }
    return $open
}

proc nearest_bar {y bars} {
    set best [lindex $bars 0]
    foreach bar $bars {
        if {abs($bar - $y) < abs($best - $y)} {set best $bar}
    }
    return $best
}

proc trim_axis {} {
    # joined bit bars up to their lines on the axis, pads narrow beside the xa/xb buses
    foreach y {2.66 5.75 8.84} {
        polycontact 0 $y
        stack 0 $y 1 3 {w V V}
    }
    foreach {y low high} {11.93 11.30 12.03 12.41 12.31 13.04} {
        polycontact 0 $y
        stack 0 $y 1 3 {w h h}
        rect metal2 -0.1 $low 0.1 $high
        rect metal3 -0.1 $low 0.1 $high
    }
    vwire metal3 0 2.515 5.895 0.2
    foreach {weight y style} {5 2.66 V 4 8.84 V 3 11.93 h 2 12.41 h} {via 3 0 $y $style h}

    # Every line runs on over side B, open-ended, so that both sides see the same lines
    foreach weight {0 1 2 3 4 5 6} {
        hwire metal4 -$::edge_x 8.645 $::bit_line_y($weight) 0.2
    }
}

proc trim_trunks {side} {
    # xa/xb trunk up the inner column, then over to the core's column above the arrays
    set x_trunk [contact_x $side 0]
    set x_core [contact_x $side 1]
    foreach {bus rows} $::x_buses {via 2 $x_trunk $bus h v}
    vwire metal3 $x_trunk [expr {[lindex $::x_buses 0] - 0.145}] [expr {$::x_jog_y + 0.1}] 0.2
    hwire metal3 [expr {$x_trunk - $side * 0.1}] [expr {$x_core + $side * 0.1}] $::x_jog_y 0.2
    vwire metal3 $x_core [expr {$::x_jog_y - 0.1}] [expr {$::pmos_row + 1.995}] 0.2

    # tail trunk
    set tail_trunk [contact_x $side 3]
    set low 99
    foreach {pair select bit groups} $::row_pairs {
        set y [tail_bus_y $select $bit]
        via 2 $tail_trunk $y h v
        set low [expr {min($low, $y)}]
    }
    vwire metal3 $tail_trunk [expr {$low - 0.145}] [expr {$::middle_top - 3.255}] 0.2
}

# Comparator core
#
# input row, gates below:  dummy A KA A B KB B B KB B A KA A dummy
# middle row, gates above: MSBN MN1A MN1B MTAIL MNXA | MNXB MTAIL MN2B MN2A MSIN
# PMOS row, gates below:   MSBP MP1B MP1A MPRA MPOA MPXA MEQO | MEQX MPXB MPOB MPRB MP2A MP2B MSIP
# Each PMOS sits over the NMOS that shares its gate. The input row uses 1.5 um fingers so
# that xa and xb get the same four drain diffusions and every pair shares one centroid.

set input_row 15.3
set vss_rail 17.25
set middle_top 21.7
set pmos_row 24.8
set vdd_rail 28.0
set top_edge 30.0

# Channel tracks: CK between oa and ob gives both the same neighbours. Q and QB cross over
# on Metal4 along the channel edges, and sb over the top edge, because beside oa, ob or Q
# they coupled the latch into the comparator outputs (a decision can start from a
# metastable latch).
array set track {sb 22.2 oa 23.04 CK 23.46 ob 23.88}
set latch_join 22.62
array set latch_line {Q 22.2 QB 24.72}
array set latch_drop {Q 23.5 QB 23.42}
set sb_top_y 29.15
# lower ends of the Metal1 and Metal3 risers that cross the channel from CK, oa and ob
set riser_low 22.26
set riser_low3 22.05

proc input_x {contact} {return [expr {($contact - 7) * 0.58}]}

proc core_side {side} {
    if {$side < 0} {
        array set net {o oa q Q other_o ob other_q QB}
        set x_track_y 15.63
    } else {
        array set net {o ob q QB other_o oa other_q Q}
        set x_track_y 16.47
    }
    set s $side
    set m $::middle_top
    set p $::pmos_row

    # PMOS sources and joined drains
    foreach {x height} {1.44 2.0 3.12 0.8 3.63 1.2 4.65 1.2 5.16 0.8 6.69 0.8 7.2 2.0} {
        set top [expr {$p + $height}]
        vwire metal1 [expr {$s * $x}] [expr {$top - 0.2}] [expr {$::vdd_rail - 0.5}] 0.26
    }
    vwire metal1 [expr {$s * 2.61}] [expr {$p + 0.6}] [expr {$p + 2.38}] 0.26
    vwire metal1 [expr {$s * 1.95}] [expr {$p + 1.8}] [expr {$p + 2.38}] 0.26
    hwire metal1 [expr {$s * 2.74}] [expr {$s * 1.82}] [expr {$p + 2.3}] 0.16
    vwire metal1 [expr {$s * 6.18}] [expr {$p + 0.6}] [expr {$p + 1.18}] 0.26
    vwire metal1 [expr {$s * 5.67}] [expr {$p + 0.6}] [expr {$p + 1.18}] 0.26
    hwire metal1 [expr {$s * 6.31}] [expr {$s * 5.54}] [expr {$p + 1.1}] 0.16

    # precharge drain (the middle diffusion) to the xa/xb track, gates strapped below
    vwire metal1 [expr {$s * 4.14}] [expr {$p + 0.6}] [expr {$p + 1.995}] 0.26
    via 1 [expr {$s * 4.14}] [expr {$p + 1.85}] v h

    # xa/xb trunk taps
    via 2 [expr {$s * 1.44}] $x_track_y h v
    stack [expr {$s * 1.44}] [expr {$m - 1.6}] 1 3 {v V v}
    via 2 [expr {$s * 1.44}] [expr {$p + 1.85}] h v

    # oa/ob, MNX drain to MPX drain
    stack [expr {$s * 1.95}] [expr {$m - 2.2}] 1 3 {v V v}
    stack [expr {$s * 1.95}] [expr {$p + 0.7}] 1 3 {v V v}
    vwire metal3 [expr {$s * 1.95}] [expr {$m - 2.345}] [expr {$p + 0.845}] 0.2
    via 2 [expr {$s * 1.95}] $::track($net(o)) h v

    # Q/QB to the output, and across on Metal4 to the other latch half's gates
    set q $net(q)
    stack [expr {$s * 5.67}] [expr {$p + 0.4}] 1 3 {v V v}
    vwire metal3 [expr {$s * 5.67}] [expr {$::riser_low3}] $::top_edge 0.2
    via 2 [expr {$s * 5.67}] $::latch_join h v
    stack [expr {$s * 6.69}] [expr {$m - 0.4}] 1 3 {v V v}
    vwire metal3 [expr {$s * 6.69}] [expr {$m - 0.545}] [expr {$::latch_join + 0.145}] 0.2
    via 2 [expr {$s * 6.69}] $::latch_join h v
    hwire metal2 [expr {$s * 5.67}] [expr {$s * 6.69}] $::latch_join 0.2
    via 3 [expr {$s * 5.67}] $::latch_line($q) h h
    set turn [expr {$::latch_drop($q) > $::latch_line($q) ? -0.1 : 0.1}]
    hwire metal4 [expr {$s * 5.67}] [expr {-$s * 6.535}] $::latch_line($q) 0.2
    vwire metal4 [expr {-$s * 6.435}] [expr {$::latch_line($q) + $turn}] $::latch_drop($q) 0.2
    stack [expr {-$s * 6.435}] $::latch_drop($q) 1 4 {v H V h}

    # VDD between the select line and the latch output risers, up to the rail's stack
    vwire metal3 [expr {$s * 7.2}] [expr {$m - 0.8}] [expr {$::top_edge - 1.0}] 0.2

    # select inverter output to the select trunk
    stack [expr {$s * 7.71}] [expr {$p + 0.7}] 1 3 {v V v}
    stack [expr {$s * 7.71}] [expr {$m - 0.5}] 1 3 {v V v}
    vwire metal3 [expr {$s * 7.71}] [expr {$m - 0.645}] [expr {$p + 0.845}] 0.2
    vwire metal1 [expr {$s * 7.71}] [expr {$::vss_rail + 0.67}] [expr {$m - 0.9}] 0.26
    hwire metal1 [expr {$s * 7.84}] [expr {$s * 8.4}] [expr {$::vss_rail + 0.75}] 0.16

    # middle row sources, latch node, tail drain
    set rail_top [expr {$::vss_rail + 0.05}]
    vwire metal1 [expr {$s * 2.61}] $rail_top [expr {$m - 3.9}] 0.26
    vwire metal1 [expr {$s * 5.16}] $rail_top [expr {$m - 0.7}] 0.26
    vwire metal1 [expr {$s * 7.2}] $rail_top [expr {$m - 0.9}] 0.26
    vwire metal1 [expr {$s * 5.67}] [expr {$m - 1.28}] [expr {$m - 0.7}] 0.26
    vwire metal1 [expr {$s * 6.18}] [expr {$m - 1.28}] [expr {$m - 0.7}] 0.26
    hwire metal1 [expr {$s * 5.54}] [expr {$s * 6.31}] [expr {$m - 1.2}] 0.16
    stack [expr {$s * 3.12}] [expr {$m - 3.4}] 1 3 {v V v}
    hwire metal1 [expr {$s * 2.48}] [expr {$s * 7.33}] $::vss_rail 0.5

    # shared gates through the channel
    foreach x {1.695 2.865 5.415 6.435 7.455} {
        vwire metal1 [expr {$s * $x}] [expr {$m + 0.14}] [expr {$p - 0.14}] 0.26
    }
    vwire metal1 [expr {$s * 3.885}] $::riser_low [expr {$p - 0.14}] 0.26
    hwire metal1 [expr {$s * 3.885}] [expr {$s * 4.395}] [expr {$p - 0.22}] 0.16
    via 1 [expr {$s * 2.865}] $::track(CK) v h
    via 1 [expr {$s * 3.885}] $::track(CK) v h
    via 1 [expr {$s * 5.415}] $::track($net(o)) v h
    via 1 [expr {$s * 1.695}] $::track($net(other_o)) v h

    # Clock line from the top edge. Side B gets an open-ended copy so that oa and ob see
    # the same coupling to the clock, and both reach down across Q and oa as well.
    vwire metal3 [expr {$s * 3.375}] $::riser_low3 $::top_edge 0.2
    via 2 [expr {$s * 3.375}] $::track(CK) h v

    # input row gates, dummy gate to its outer contact (tail)
    foreach {finger track_y} {1 14.82 3 14.82 5 14.82 2 14.40 4 14.40 6 14.40} {
        set x [expr {$s * ($finger - 6.5) * -0.58}]
        if {$track_y > 14.6} {set bottom 14.675} else {set bottom 14.255}
        vwire metal1 $x $bottom [expr {$::input_row - 0.14}] 0.26
        via 1 $x $track_y v h
    }
    set outer [expr {$s * 4.06}]
    rect metal1 [expr {$outer - $s * 0.13}] 15.0 [expr {$s * 3.64}] 15.16
    rect metal1 [expr {$outer - $s * 0.13}] 15.0 [expr {$outer + $s * 0.13}] 15.4

    # input row contacts
    foreach contact {0 1 4} {via 1 [expr {$s * [input_x $contact] * -1}] 16.05 v h}
    foreach contact {2 3} {via 1 [expr {$s * [input_x $contact] * -1}] 15.63 v h}
    foreach contact {5 6} {via 1 [expr {$s * [input_x $contact] * -1}] 16.47 v h}
    via 2 [expr {$s * 3.12}] 16.05 h v

    # supply stacks to Metal5
    foreach x {0.9 2.4 4.3 6.91} {stack [expr {$s * $x}] $::vdd_rail 1 5 {h S S S h}}
    foreach x {2.61 3.9 4.7 5.5 6.3} {stack [expr {$s * $x}] $::vss_rail 1 5 {h S S S h}}
}

proc core_axis {} {
    set m $::middle_top
    set p $::pmos_row

    # inputs
    hwire metal2 -3.335 $::edge_x 14.82 0.2
    hwire metal2 -3.335 $::edge_x 14.40 0.2

    # input row tracks, tail between xa and xb
    via 1 0 16.05 v h
    hwire metal2 -3.045 3.045 15.63 0.2
    hwire metal2 -4.205 4.205 16.05 0.2
    hwire metal2 -3.045 3.045 16.47 0.2

    # xa/xb tracks over the PMOS row; xb runs on past MPRB to the length of xa
    set y [expr {$p + 1.85}]
    foreach x {0.255 0.765} {
        via 1 $x $y h h
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.3}]
    }
    hwire metal2 -4.285 0.40 $y 0.2
    hwire metal2 0.62 5.305 $y 0.2

    # MEQO to oa and ob, clock gates on the axis
    set y [expr {$p + 0.15}]
    foreach x {-0.765 -0.255} {
        stack $x $y 1 3 {h h v}
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.3}]
        rect metal2 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.6}]
    }
    vwire metal3 -0.765 $::riser_low3 [expr {$y + 0.105}] 0.2
    vwire metal3 -0.255 $::riser_low3 [expr {$y + 0.105}] 0.2
    via 2 -0.765 $::track(oa) h v
    via 2 -0.255 $::track(ob) h v
    vwire metal1 -0.51 $::riser_low [expr {$p - 0.14}] 0.26
    vwire metal1 0.51 $::riser_low [expr {$p + 1.56}] 0.26
    via 1 -0.51 $::track(CK) v h
    via 1 0.51 $::track(CK) v h

    # sb over the top edge to the MSBP/MSBN gates, T6 to MSIP/MSIN
    set top $::sb_top_y
    vwire metal3 7.71 [expr {$p + 0.7}] [expr {$top + 0.1}] 0.2
    via 2 7.71 $top h v
    hwire metal2 -8.5 7.71 $top 0.2
    via 2 -8.5 $top h v
    vwire metal3 -8.5 $::track(sb) $top 0.2
    via 2 -8.5 $::track(sb) h v
    hwire metal2 -8.5 -7.455 $::track(sb) 0.2
    via 1 -7.455 $::track(sb) v h
    vwire metal3 8.5 13.705 [expr {$::track(CK) + 0.145}] 0.2
    via 3 8.5 $::bit_line_y(6) v h
    via 2 8.5 $::track(CK) h v
    hwire metal2 7.31 8.645 $::track(CK) 0.2
    via 1 7.455 $::track(CK) v h

    # channel tracks
    hwire metal2 -4.03 4.03 $::track(CK) 0.2
    hwire metal2 -5.56 2.095 $::track(oa) 0.2
    hwire metal2 -2.095 5.56 $::track(ob) 0.2

    # n-well tap and VDD rail, substrate tap ring
    set v $::vdd_rail
    rect nwell -8.46 [expr {$p - 0.6}] 8.46 [expr {$v + 0.85}]
    rect ntap -7.91 [expr {$v - 0.5}] 7.91 [expr {$v + 0.5}]
    rect ntapc -7.84 [expr {$v - 0.43}] 7.84 [expr {$v + 0.43}]
    rect metal1 -7.96 [expr {$v - 0.55}] 7.96 [expr {$v + 0.55}]
    set t $::top_edge
    set ring [list -9.3 0 9.3 0.4  -9.3 [expr {$t - 0.4}] 9.3 $t  -9.3 0 -8.9 $t  8.9 0 9.3 $t]
    foreach {x1 y1 x2 y2} $ring {
        rect ptap $x1 $y1 $x2 $y2
        rect metal1 $x1 $y1 $x2 $y2
        rect ptapc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    }

    # VSS strap stacks on the outer ring side only, since the inner sides of the two cells abut
    set r $::vss_rail
    foreach y [list [expr {$r - 0.55}] $r [expr {$r + 0.55}]] {stack -9.1 $y 1 5 {v v v v h}}
    foreach layer {metal2 metal3 metal4} {
        rect $layer -9.205 [expr {$r - 0.695}] -8.995 [expr {$r + 0.695}]
    }
}

proc draw_strongarm {} {
    load strongarm
    drc off

    # devices in schematic order
    device MPOA sg13_lv_pmos 0.8 0.13 1 -3.12 $::pmos_row bottom
    device MPXA sg13_lv_pmos 2 0.13 1 -1.95 $::pmos_row bottom
    device MPXB sg13_lv_pmos 2 0.13 1 1.44 $::pmos_row bottom
    device MPOB sg13_lv_pmos 0.8 0.13 1 2.61 $::pmos_row bottom
    device MEQO sg13_lv_pmos 0.3 0.13 1 -0.765 $::pmos_row bottom
    device MPRA sg13_lv_pmos 1.2 0.13 2 -4.65 $::pmos_row bottom
    device MPRB sg13_lv_pmos 1.2 0.13 2 3.63 $::pmos_row bottom
    device MEQX sg13_lv_pmos 0.3 0.13 1 0.255 [expr {$::pmos_row + 1.7}] bottom
    device MNXA sg13_lv_nmos 3 0.13 1 -1.95 [expr {$::middle_top - 3}] top
    device MNXB sg13_lv_nmos 3 0.13 1 1.44 [expr {$::middle_top - 3}] top
    # MINA, MINB, MKA and MKB share the input row
    device MINA_MINB_MKA_MKB sg13_lv_nmos 1.5 0.2 14 [input_x 0] $::input_row bottom
    # MTAIL as its two 4 um fingers, one beside each MNX
    device MTAIL_A sg13_lv_nmos 4 0.13 1 -3.12 [expr {$::middle_top - 4}] top
    device MTAIL_B sg13_lv_nmos 4 0.13 1 2.61 [expr {$::middle_top - 4}] top

    # trim weights 0 to 4, then weight 5 over four row pairs
    set places {0 {{8 6 1}} 1 {{8 4 2}} 2 {{8 0 4}} 3 {{7 0 8}} 4 {{5 0 8} {6 0 8}}}
    foreach {prefix side} {MTA -1 MSA -1 MTB 1 MSB 1} {
        foreach {weight rows} $places {
            set part 0
            foreach place $rows {
                lassign $place row j0 n
                set name $prefix$weight
                if {[llength $rows] > 1} {append name _[incr part]}
                trim_device $name $side $row $j0 $n
            }
        }
    }
    foreach {prefix side} {MTA -1 MSA -1 MTB 1 MSB 1} {
        foreach row {1 2 3 4} {trim_device ${prefix}5_$row $side $row 0 8}
    }

    device MSIP sg13_lv_pmos 2 0.13 1 7.2 $::pmos_row bottom
    device MSIN sg13_lv_nmos 1 0.13 1 7.2 [expr {$::middle_top - 1}] top
    device MSBP sg13_lv_pmos 2 0.13 1 -7.71 $::pmos_row bottom
    device MSBN sg13_lv_nmos 1 0.13 1 -7.71 [expr {$::middle_top - 1}] top
    device MP1A sg13_lv_pmos 0.8 0.13 1 -5.67 $::pmos_row bottom
    device MP1B sg13_lv_pmos 0.8 0.13 1 -6.69 $::pmos_row bottom
    device MN1A sg13_lv_nmos 0.8 0.13 1 -6.69 [expr {$::middle_top - 0.8}] top
    device MN1B sg13_lv_nmos 0.8 0.13 1 -5.67 [expr {$::middle_top - 0.8}] top
    device MP2A sg13_lv_pmos 0.8 0.13 1 5.16 $::pmos_row bottom
    device MP2B sg13_lv_pmos 0.8 0.13 1 6.18 $::pmos_row bottom
    device MN2A sg13_lv_nmos 0.8 0.13 1 6.18 [expr {$::middle_top - 0.8}] top
    device MN2B sg13_lv_nmos 0.8 0.13 1 5.16 [expr {$::middle_top - 0.8}] top

    # wiring
    foreach side {-1 1} {
        trim_wiring $side
        trim_trunks $side
        core_side $side
    }
    trim_axis
    core_axis
    draw_drivers
}

# Top cell: xdata as drawn and xedge mirrored, so that the B sides meet at the centre where
# INP and INN come in, and DCK and ECK see the same wiring
proc draw_top {} {
    load sampler_pair
    drc off
    set origin [expr {-$::outer_x}]
    set width [expr {$::edge_x - $::outer_x}]
    set middle $width
    set right [expr {2 * $width}]

    box values 0 0 0 0
    getcell strongarm
    identify xdata
    box values [snap $width] 0 [snap $width] 0
    getcell strongarm h
    identify xedge

    # straps: width >= peak current / 2 mA per um (kit tech LEF); 4.7 mA VSS, 2.2 mA VDD
    rect metal5 0 [expr {$::vss_rail - 1.25}] $right [expr {$::vss_rail + 1.25}]
    rect metal5 0 [expr {$::vdd_rail - 0.75}] $right [expr {$::vdd_rail + 0.75}]

    # port pins on metal of this cell
    set pin_y [expr {$::top_edge - 0.2}]
    set pins [list \
        INP metal2 $middle 14.82 \
        INN metal2 $middle 14.40 \
        DCK metal3 [expr {$origin - 3.375}] $pin_y \
        ECK metal3 [expr {$right - $origin + 3.375}] $pin_y]
    lappend pins TD\[6\] metal4 0.2 $::bit_line_y(6)
    foreach bit {5 4 3 2 1 0} {
        lappend pins TD\[$bit\] metal2 0.2 $::driver_port_y($bit)
    }
    lappend pins TE\[6\] metal4 [expr {$right - 0.2}] $::bit_line_y(6)
    foreach bit {5 4 3 2 1 0} {
        lappend pins TE\[$bit\] metal2 [expr {$right - 0.2}] $::driver_port_y($bit)
    }
    lappend pins D metal3 [expr {$origin - 5.67}] $pin_y \
        DB metal3 [expr {$origin + 5.67}] $pin_y \
        E metal3 [expr {$right - $origin + 5.67}] $pin_y \
        EB metal3 [expr {$right - $origin - 5.67}] $pin_y \
        VDD metal5 1.0 $::vdd_rail \
        VSS metal5 1.0 $::vss_rail
    set index 0
    foreach {name layer x y} $pins {
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $name c $layer
        port make [incr index]
    }
}

# port labels against the schematic's port list
proc check_ports {} {
    set found {}
    for {set index 1} {$index <= [port last]} {incr index} {
        if {![catch {port $index name} name]} {lappend found $name}
    }
    set missing {}
    foreach name $::ports {
        if {[lsearch -exact $found $name] < 0} {lappend missing $name}
    }
    if {$missing ne ""} {
        error "top cell has no port label for: $missing"
    }
    if {[join $found] ne [join $::ports]} {
        error "top cell ports are out of the schematic's order: $found"
    }
}

# kit standard cells for the bit line drivers, kept as the kit drew them
proc read_kit_cells {} {
    gds readonly true
    gds read [file join $::env(PDK_ROOT) ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds]
}

proc main {} {
    read_kit_cells
    draw_strongarm
    draw_top
    check_ports
    file mkdir [file dirname $::gds_path]
    gds write $::gds_path
    puts "sampler_pair.tcl: wrote $::gds_path"
}

# Magic ends a failed batch script in its interpreter with status 0, so we exit ourselves
if {[catch {main} message]} {
    puts stderr "sampler_pair.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
