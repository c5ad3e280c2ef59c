# ------------------------------------------------------------------
# haylet_integ_passives.tcl  Arrays and mode switches of an integrator
# ------------------------------------------------------------------
# The integrator's script sets haylet_cell, the resistor slots, centre
# group, chains and tracks before it calls haylet_draw_passives, which
# draws the cell ${haylet_cell}_passives.

# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------
# Every coordinate is in um of the cell being edited.

# Coordinates are rounded to the 5 nm grid.
proc haylet_box {x1 y1 x2 y2} {
    set values {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend values [format %.3fum [expr {round($value * 200.0) / 200.0}]]
    }
    box {*}$values
}

proc haylet_paint {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    haylet_box $x1 $y1 $x2 $y2
    paint $layer
}

proc haylet_square {layer x y size} {
    set half [expr {$size / 2.0}]
    haylet_paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vertical wire of a given width from y1 to y2
proc haylet_vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    haylet_paint $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# horizontal wire of a given width from x1 to x2
proc haylet_hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    haylet_paint $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# via stack between two of li m1 m2 m3 m4 m5, with landing pads
proc haylet_via {from to x y} {
    set metals {li m1 m2 m3 m4 m5}
    set cuts   {viali via1 via2 via3 via4}
    set cut_size {0.30 0.40 0.30 0.40 1.20}
    set pad_size {0.60 0.60 0.70 0.70 0.70 1.60}
    set first [lsearch $metals $from]
    set last  [lsearch $metals $to]
    for {set level $first} {$level <= $last} {incr level} {
        set size [lindex $pad_size $level]
        if {$level == 4 && $last == 5} {set size 1.60}
        haylet_square [lindex $metals $level] $x $y $size
    }
    for {set level $first} {$level < $last} {incr level} {
        haylet_square [lindex $cuts $level] $x $y [lindex $cut_size $level]
    }
}

proc haylet_port {name layer x y width height index} {
    set half_w [expr {$width / 2.0}]
    set half_h [expr {$height / 2.0}]
    haylet_paint $layer [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
    label $name center $layer
    port make $index
    set ::haylet_passives_port($name) [list [format %.3f $x] [format %.3f $y] $layer]
}

# ------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------
# One row of equal res_high_po_1p41 units, joined into their chains
# by m1 stubs rising to m2 tracks above and below the row.

set haylet_res_length   362.6
set haylet_rz_length    90
set haylet_track_pitch(top)    1.2
set haylet_track_pitch(bottom) 1.1

# The generator's own drawing: unit pitch, first unit centre from the
# boundary, and the terminal pads and height over the boundary's
# lower edge (add the length to the top ones).
set haylet_res_pitch    1.89
set haylet_res_edge     1.27
set haylet_res_pad_low  1.6475
set haylet_res_pad_high 3.6425
set haylet_res_height   5.29

# The caller's parameters:
#   haylet_res_slots      group of each pair slot of the left half,
#                         mirrored into the right half
#   haylet_res_centre     chains of the units at the centre, p halves
#                         left of it and n halves right
#   haylet_res_chains     name, first and last net, side of the first
#                         terminal
#   haylet_res_tracks     top and bottom tracks, counted outwards from
#                         the row; spare keeps a place free

# unit index of each chain member, in ascending order
proc haylet_res_order {} {
    global haylet_res_slots haylet_res_centre
    set slot_count [expr {2 * [llength $haylet_res_slots] + [llength $haylet_res_centre] / 2}]
    set members [dict create]

    set index 0
    foreach group $haylet_res_slots {
        set left  [expr {2 * $index + 1}]
        set right [expr {2 * ($slot_count - 1 - $index) + 1}]
        dict lappend members ${group}p $left
        dict lappend members ${group}n [expr {$left + 1}]
        dict lappend members ${group}n $right
        dict lappend members ${group}p [expr {$right + 1}]
        incr index
    }

    set unit [expr {2 * [llength $haylet_res_slots] + 1}]
    foreach chain $haylet_res_centre {
        dict lappend members $chain $unit
        incr unit
    }

    dict for {chain units} $members {
        dict set members $chain [lsort -integer $units]
    }
    return $members
}

proc haylet_draw_res_array {llx lly channel} {
    global haylet_res_length haylet_res_pitch haylet_res_edge haylet_track_pitch
    global haylet_res_pad_low haylet_res_pad_high haylet_res_height
    global haylet_res_chains haylet_res_tracks

    set members [haylet_res_order]
    set unit_count [expr {2 + [llength [concat {*}[dict values $members]]]}]
    set length $haylet_res_length

    haylet_box $llx $lly $llx $lly
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 xres \
        w 1.41 l $length nx $unit_count guard 1

    set ury [expr {$lly + $length + $haylet_res_height}]
    set pad_y(bottom) [expr {$lly + $haylet_res_pad_low}]
    set pad_y(top)    [expr {$lly + $length + $haylet_res_pad_high}]
    set urx [expr {$llx + 2 * $haylet_res_edge + ($unit_count - 1) * $haylet_res_pitch}]

    foreach side {top bottom} {
        set index 0
        foreach name $haylet_res_tracks($side) {
            if {$side eq "top"} {
                set track_y($side,$name) [expr {$ury + 1.0 + $index * $haylet_track_pitch(top)}]
            } else {
                set track_y($side,$name) [expr {$lly - 1.0 - $index * $haylet_track_pitch(bottom)}]
            }
            incr index
        }
    }
    set top_edge [expr {$track_y(top,[lindex $haylet_res_tracks(top) end]) + 2.1}]
    set bottom_edge [expr {$track_y(bottom,[lindex $haylet_res_tracks(bottom) end]) - 2.1}]

    # stubs and tracks
    set reach [dict create]
    foreach {chain first_net last_net side} $haylet_res_chains {
        set units [dict get $members $chain]
        set exit $side
        set previous ""
        foreach unit $units {
            set x [expr {$llx + $haylet_res_edge + $unit * $haylet_res_pitch}]
            set enter $exit
            set exit [expr {$enter eq "top" ? "bottom" : "top"}]
            if {$previous eq ""} {
                lappend ends [list $first_net $enter $x]
            } else {
                set y $track_y($enter,$chain)
                haylet_vwire m1 $x $pad_y($enter) $y 0.6
                haylet_via m1 m2 $x $y
                haylet_hwire m2 $y [expr {$previous - 0.3}] [expr {$x + 0.3}] 0.6
            }
            set previous $x
            if {$unit == [lindex $units end]} {
                lappend ends [list $last_net $exit $x]
            } else {
                set y $track_y($exit,$chain)
                haylet_vwire m1 $x $pad_y($exit) $y 0.6
                haylet_via m1 m2 $x $y
            }
        }
    }
    foreach unit [list 0 [expr {$unit_count - 1}]] {
        set x [expr {$llx + $haylet_res_edge + $unit * $haylet_res_pitch}]
        lappend ends [list avss top $x] [list avss bottom $x]
    }

    # chain ends onto net tracks, external nets out to the edge of their
    # own side
    set index 0
    foreach end $ends {
        lassign $end net side x
        if {[info exists track_y($side,$net)]} {
            set y $track_y($side,$net)
            haylet_vwire m1 $x $pad_y($side) $y 0.6
            haylet_via m1 m2 $x $y
            dict lappend reach $side,$net $x
        } else {
            set y [expr {$side eq "top" ? $top_edge - 0.6 : $bottom_edge + 0.6}]
            haylet_vwire m1 $x $pad_y($side) $y 0.6
            haylet_via m1 m3 $x $y
            haylet_port $net m3 $x $y 1.2 1.2 [incr index]
        }
    }

    # net tracks run right into the channel, avss left to its riser
    set riser_x [expr {$llx - 2.5}]
    dict for {key xs} $reach {
        lassign [split $key ,] side net
        set y $track_y($side,$net)
        if {$net eq "avss"} {
            set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            if {$side eq "top" && [dict exists $channel avss]} {
                set right [expr {[dict get $channel avss] + 0.3}]
                haylet_via m2 m3 [dict get $channel avss] $y
            }
            haylet_hwire m2 $y [expr {$riser_x - 0.3}] $right 0.6
        } else {
            haylet_hwire m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [dict get $channel $net] 0.6
            haylet_via m2 m3 [dict get $channel $net] $y
        }
    }

    # the shields run the length of the row
    foreach name {shield1 shield2} {
        set y $track_y(bottom,$name)
        haylet_hwire m2 $y [expr {$riser_x - 0.3}] $urx 0.6
        haylet_via m2 m3 $riser_x $y
    }

    # guard ring taps and the avss riser joining both avss tracks
    haylet_vwire m3 $riser_x $track_y(bottom,shield2) $track_y(top,avss) 1.0
    foreach side {top bottom} {
        haylet_via m2 m3 $riser_x $track_y($side,avss)
        set y [expr {$side eq "top" ? $ury - 5.0 : $lly + 5.0}]
        haylet_via li m1 $llx $y
        haylet_hwire m1 $y $riser_x $llx 0.6
        haylet_via m1 m3 $riser_x $y
    }

    return [dict create track_y [array get track_y] top_edge $top_edge ury $ury urx $urx \
        ports $index]
}

# ------------------------------------------------------------------
# Zero resistors
# ------------------------------------------------------------------
# Four units in one guard ring, the outer two in the first half and
# the inner two in the second. Left to right they are the added units
# (z1 and z2 ends) and the fixed ones (g2 and g1 ends). The g and z
# ends sit at the top, level with the port row, and the two units of
# a half meet at the bottom on zm1 or zm2.

proc haylet_draw_zero_resistors {llx lly} {
    global haylet_rz_length haylet_res_pitch haylet_res_edge
    global haylet_res_pad_low haylet_res_pad_high
    haylet_box $llx $lly $llx $lly
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 xrz \
        w 1.41 l $haylet_rz_length nx 4 guard 1
    set units [dict create]
    foreach name {z1 z2 g2 g1} index {0 1 2 3} {
        dict set units $name [expr {$llx + $haylet_res_edge + $index * $haylet_res_pitch}]
    }
    return [dict create units $units \
        top [expr {$lly + $haylet_rz_length + $haylet_res_pad_high}] \
        bottom [expr {$lly + $haylet_res_pad_low}]]
}

# ------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------
# Rows are listed top row first. a = gn/outp, b = gp/outn, x = tp/outp
# and y = tn/outn are the units added in the 5 kHz mode, m and n the
# Miller halves, s and t the CMFB halves, d a dummy. The halves
# alternate like a checkerboard, with one step at the Miller row.
# Turning the map about its centre keeps a, b, x and y in place, and
# mirroring it left to right swaps the halves, so all four share the
# array's centroid and the halves see the same neighbours.

set haylet_cap_pitch_x 25.4
set haylet_cap_pitch_y 24.0
set haylet_cap_map {
    d d d d d d d d d d
    d b x b x y a y a d
    d a y a y x b x b d
    d b x y a b x y a d
    d x b x b a y a y d
    d y a y a b x b x d
    d s m n m n m n t d
    d x b x b a y a y d
    d y a y a b x b x d
    d a y x b a y x b d
    d b x b x y a y a d
    d a y a y x b x b d
    d d d d d d d d d d
}
set haylet_cap_nets {
    a {gn   outp}
    b {gp   outn}
    x {tp   outp}
    y {tn   outn}
    m {z1   outp}
    n {z2   outn}
    s {cms  outp}
    t {cms  outn}
}

# Top plate nets ride m5 over each column and bottom plate nets m2
# under it. In the generator's unit the capm spans 0.2 to 22.4, the
# bottom plate runs on to 24.06 and carries an m4 strip from 23.56.
# In the 10 kHz mode tp and tn follow the outputs, so an m5 wire of tp
# beside gn along a column adds to the integrating capacitor. Alternate
# columns swap tp and tn, and the two couplings cancel. Both orders are
# their own mirror image, so columns the same distance from the axis
# take the same order.
set haylet_cap_top_orders {
    {tp gn z1 cms z2 gp tn}
    {tn gn z1 cms z2 gp tp}
}
set haylet_cap_m5_pitch  4.0
set haylet_cap_m2_slot   {outp 22.95 outn 23.7}

# The top plate contact is a narrow strip down the middle of each
# unit, and a short m4 stub carries it out to the m5 tap of its net.
# Magic counts m4 over m3 inside the capm as wiring on top of the
# device, 44 fF a unit at full cover, which the capm shields in
# silicon, so the m4 over each plate is kept small.
set haylet_cap_coverage  6

proc haylet_draw_cap_array {x0 y0 buses} {
    global haylet_cap_pitch_x haylet_cap_pitch_y haylet_cap_map haylet_cap_nets
    global haylet_cap_top_orders haylet_cap_m5_pitch haylet_cap_m2_slot haylet_cap_coverage

    set columns 10
    set rows [expr {[llength $haylet_cap_map] / $columns}]
    set px $haylet_cap_pitch_x
    set py $haylet_cap_pitch_y

    # units
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set kind [lindex $haylet_cap_map [expr {($rows - 1 - $row) * $columns + $column}]]
            set x [expr {$x0 + $column * $px}]
            set y [expr {$y0 + $row * $py}]
            haylet_box $x $y $x $y
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc_${column}_${row} \
                w 22.2 l 22.2 ccov $haylet_cap_coverage

            # Magic refuses a via over a contact of a subcell, and the
            # plate taps sit on the generator's contacts, so each unit
            # is flattened into the array.
            flatten -doinplace xc_${column}_${row}
            set unit($column,$row) $kind
        }
    }

    # plate taps and the column wires, m5 slots centred on the contact
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$x0 + $column * $px}]
        set highest [dict create]
        set present {}
        for {set row 0} {$row < $rows} {incr row} {
            set kind $unit($column,$row)
            if {$kind eq "d"} continue
            lappend present [lindex [dict get $haylet_cap_nets $kind] 0]
        }
        set slot [dict create]
        set count [llength [lsort -unique $present]]
        set index 0
        set from_axis [expr {min($column, $columns - 1 - $column)}]
        foreach net [lindex $haylet_cap_top_orders [expr {$from_axis % 2}]] {
            if {$net ni $present} continue
            dict set slot $net [expr {11.3 + ($index - ($count - 1) / 2.0) * $haylet_cap_m5_pitch}]
            incr index
        }

        for {set row 0} {$row < $rows} {incr row} {
            set kind $unit($column,$row)
            if {$kind eq "d"} continue
            set y [expr {$y0 + $row * $py + 11.3}]
            lassign [dict get $haylet_cap_nets $kind] top bottom
            set x_tap [expr {$x + [dict get $slot $top]}]
            haylet_hwire m4 $y [expr {min($x_tap, $x + 11.3) - 0.8}] [expr {max($x_tap, $x + 11.3) + 0.8}] 1.6
            haylet_square via4 $x_tap $y 1.2
            haylet_square via2 [expr {$x + [dict get $haylet_cap_m2_slot $bottom]}] $y 0.28
            dict set highest $top $y
            dict set highest $bottom $y
        }
        dict for {net y_top} $highest {
            set y_bus [dict get $buses $net]
            if {[dict exists $slot $net]} {
                set xw [expr {$x + [dict get $slot $net]}]
                haylet_vwire m5 $xw [expr {$y_bus - 0.8}] [expr {$y_top + 0.8}] 1.6
                haylet_square via4 $xw $y_bus 1.2
            } else {
                set xw [expr {$x + [dict get $haylet_cap_m2_slot $net]}]
                haylet_vwire m2 $xw [expr {$y_bus - 0.23}] [expr {$y_top + 0.23}] 0.46
                haylet_square via2 $xw $y_bus 0.28
            }
        }
    }

    # dummies: both plates tied, and every dummy tied to its ring neighbours
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {$unit($column,$row) ne "d"} continue
            set x [expr {$x0 + $column * $px}]
            set y [expr {$y0 + $row * $py}]
            haylet_paint m4 [expr {$x + 11.0}] [expr {$y + 10.0}] [expr {$x + 23.8}] [expr {$y + 12.6}]
            if {$column + 1 < $columns && $unit([expr {$column + 1}],$row) eq "d"} {
                haylet_paint m4 [expr {$x + 23.8}] [expr {$y + 10.0}] [expr {$x + $px + 11.6}] [expr {$y + 12.6}]
            }
            if {$row + 1 < $rows && $unit($column,[expr {$row + 1}]) eq "d"} {
                haylet_paint m4 [expr {$x + 8.0}] [expr {$y + 22.0}] [expr {$x + 14.0}] [expr {$y + $py + 0.6}]
            }
        }
    }

    return [dict create urx [expr {$x0 + ($columns - 1) * $px + 24.06}] \
        ury [expr {$y0 + ($rows - 1) * $py + 22.6}]]
}

# ------------------------------------------------------------------
# Whole cell
# ------------------------------------------------------------------

proc haylet_shifted {values} {
    lmap value $values {expr {$value + $::haylet_shift}}
}

proc haylet_draw_passives {} {
    global haylet_rz_length haylet_res_pad_high haylet_switch_gate_y haylet_switch_tap_y
    array unset ::haylet_passives_port

    load ${::haylet_cell}_passives

    # The x places right of the resistor array are those of an array of
    # 86 units, and move with the array's right edge.
    set unit_count [expr {2 + [llength [concat {*}[dict values [haylet_res_order]]]]}]
    set ::haylet_shift [expr {round(($unit_count - 86) * $::haylet_res_pitch * 200.0) / 200.0}]

    # floorplan
    set res_llx 3.0
    set res_lly 13.35
    set rz_llx  [haylet_shifted 184.0]
    set cap_x0  [haylet_shifted 191.0]
    set cap_y0  135.65

    # Channel risers on metal3 beside the resistor array. gn, gp and cms
    # rise from their buses to the top of the resistor array, the others
    # come up from below to their buses, so z1 and z2 take the places of
    # gn and gp below the buses. avss risers part the nets.
    set channel [dict create avss 168.0 gn 169.6 gp 171.2 cms 174.4 \
        outp 177.6 outn 180.8 z1 169.6 z2 171.2]
    dict for {net x} $channel {dict set channel $net [haylet_shifted $x]}
    set channel_avss [haylet_shifted {168.0 172.8 176.0 179.2}]

    # Buses under the capacitor array, top down: m3 for the bottom
    # plates, then m4 for the top plates with mates side by side and an
    # avss shield between every group. The columns of a net cross every
    # bus above its own, so mates cross the same buses and see the same
    # neighbours. The last shield carries avss to the switches' ptaps.
    set buses [dict create outp [expr {$cap_y0 - 1.8}] outn [expr {$cap_y0 - 3.6}]]
    set shields {}
    set y [expr {$cap_y0 - 4.2 - 0.8}]
    foreach {net width} {avss 0.6  gn 1.4  gp 1.4  avss 0.6  tp 1.4  tn 1.4
                         avss 0.6  z1 1.4  z2 1.4  avss 0.6  cms 1.4  avss 0.8} {
        set centre [expr {$y - $width / 2.0}]
        if {$net eq "avss"} {
            lappend shields $centre $width
        } else {
            dict set buses $net $centre
        }
        set y [expr {$y - $width - 0.8}]
    }
    set switch_avss_y [lindex $shields end-1]

    # mode switches in a row between the buses and the ports
    set switch_y [expr {$switch_avss_y - $haylet_switch_tap_y}]
    set port_y   [expr {$switch_y - 7.5}]

    set res [haylet_draw_res_array $res_llx $res_lly $channel]
    array set track_y [dict get $res track_y]
    set top_edge [dict get $res top_edge]
    set cap [haylet_draw_cap_array $cap_x0 $cap_y0 $buses]
    set cap_urx [dict get $cap urx]

    # zero resistors, g ends level with the port row
    set rz_lly [expr {round(($port_y - $haylet_rz_length - $haylet_res_pad_high) * 200.0) / 200.0}]
    set rz [haylet_draw_zero_resistors $rz_llx $rz_lly]

    # buses and shields
    foreach net {outp outn} {
        haylet_hwire m3 [dict get $buses $net] [expr {[dict get $channel $net] - 0.5}] $cap_urx 1.2
    }
    foreach net {gn gp z1 z2 cms} {
        haylet_hwire m4 [dict get $buses $net] [expr {[dict get $channel $net] - 0.7}] $cap_urx 1.4
    }
    foreach net {tp tn} {
        haylet_hwire m4 [dict get $buses $net] $cap_x0 $cap_urx 1.4
    }
    foreach {y width} $shields {
        haylet_hwire m4 $y [expr {[lindex $channel_avss 0] - 0.4}] $cap_urx $width
    }

    # channel risers
    set riser_top [tcl::mathfunc::max $track_y(top,gn) $track_y(top,gp) $track_y(top,cms)]
    foreach net {gn gp cms} {
        set x [dict get $channel $net]
        haylet_vwire m3 $x [dict get $buses $net] $track_y(top,$net) 0.8
        haylet_via m3 m4 $x [dict get $buses $net]
    }
    foreach net {outp outn} {
        haylet_vwire m3 [dict get $channel $net] $track_y(bottom,$net) [expr {[dict get $buses $net] + 0.6}] 0.8
    }
    set units [dict get $rz units]
    foreach {net y_link} [list z1 [expr {$port_y - 0.6}] z2 [expr {$port_y + 0.6}]] {
        set x [dict get $channel $net]
        set x_unit [dict get $units $net]
        haylet_via m1 m2 $x_unit $y_link
        haylet_hwire m2 $y_link $x [expr {$x_unit + 0.3}] 0.6
        haylet_via m2 m3 $x $y_link
        haylet_vwire m3 $x $y_link [dict get $buses $net] 0.8
        haylet_via m3 m4 $x [dict get $buses $net]
    }

    # avss risers: the first runs the full height and meets the dummy
    # ring on a dummy's strip in column 0 above the other risers, the
    # inner ones part the nets, and the one between outp and outn stops
    # under their buses
    set row [expr {int(ceil(($riser_top + 2.0 - $cap_y0 - 11.3) / $::haylet_cap_pitch_y))}]
    set link_y [expr {$cap_y0 + $row * $::haylet_cap_pitch_y + 11.3}]
    foreach x $channel_avss {
        set low [expr {$x == [lindex $channel_avss 0] ? 0.5 : 2.5}]
        set high [expr {$x == [lindex $channel_avss end] ? [dict get $buses outn] + 0.6 : $riser_top}]
        if {$x == [lindex $channel_avss 0]} {set high [expr {$link_y + 0.6}]}
        haylet_vwire m3 $x $low $high 0.8
        foreach {y_shield width} $shields {
            if {$y_shield < $high} {haylet_via m3 m4 $x $y_shield}
        }
    }
    set x [lindex $channel_avss 0]
    haylet_via m3 m4 $x $link_y
    haylet_hwire m4 $link_y $x [expr {$cap_x0 + 13.0}] 1.2

    # ports facing the amplifier
    set port_x [dict create g1 192.6 g2 195.0 outp 254.5 gn 279.9 cms 317.3 gp 354.7 outn 380.1]
    dict for {net x} $port_x {dict set port_x $net [haylet_shifted $x]}
    set index [dict get $res ports]
    foreach {net y_link} [list g1 [expr {$port_y - 0.6}] g2 [expr {$port_y + 0.6}]] {
        set x [dict get $port_x $net]
        set x_unit [dict get $units $net]
        haylet_via m1 m2 $x_unit $y_link
        haylet_hwire m2 $y_link [expr {$x_unit - 0.3}] $x 0.6
        haylet_via m2 m3 $x $y_link
        haylet_port $net m3 $x $port_y 1.4 2.0 [incr index]
    }
    foreach net {gn cms gp} {
        set x [dict get $port_x $net]
        haylet_vwire m3 $x $port_y [dict get $buses $net] 1.0
        haylet_via m3 m4 $x [dict get $buses $net]
        haylet_port $net m3 $x $port_y 1.4 2.0 [incr index]
    }

    # The output stubs rise on metal2 under the other buses.
    foreach net {outp outn} {
        set x [dict get $port_x $net]
        haylet_via m2 m3 $x [dict get $buses $net]
        haylet_vwire m2 $x $port_y [dict get $buses $net] 0.6
        haylet_via m2 m3 $x $port_y
        haylet_port $net m3 $x $port_y 1.4 2.0 [incr index]
    }

    # mode switches, each half beside its virtual ground's stub
    set halves [list \
        tp [haylet_draw_mode_switches p -1 [dict get $port_x gn] [dict get $port_x outp] m2 $switch_y] \
        tn [haylet_draw_mode_switches n 1 [dict get $port_x gp] [dict get $port_x outn] m2 $switch_y]]
    foreach {net half} $halves {
        set x [dict get $half riser]
        haylet_vwire m3 $x [expr {$switch_y - 0.1}] [dict get $buses $net] 0.8
        haylet_via m3 m4 $x [dict get $buses $net]
    }

    # The gate lines span both halves symmetric about the axis and stop
    # short of the output stubs, and on the left they go on to the zero
    # resistors' switches below. The ptaps sit under the last shield,
    # and each half's avdd tap is fed by the caller from its own side.
    set axis [dict get $port_x cms]
    set gate_left [dict get [lindex $halves 1] gate_left]
    set gate_right [expr {2 * $axis - $gate_left}]
    foreach {net y} [list m5 [expr {$switch_y + $haylet_switch_gate_y}] \
                          m5_b [expr {$switch_y - $haylet_switch_gate_y}]] {
        haylet_hwire m2 $y $gate_left $gate_right 0.5
        set ::haylet_passives_port($net) [list $gate_right $y m2]
    }
    set y [expr {$switch_y - $haylet_switch_tap_y}]
    foreach {net half} $halves suffix {p n} {
        set ::haylet_passives_port(switch_avdd_$suffix) [list [dict get $half stacks avdd] $y m4]
    }

    # Switches of the zero resistors, in the row between the g2 port
    # and the outp stub. zm1 and zm2 rise over the middle of the guard
    # ring, where both see the same neighbours. Beside the OTA's avdd
    # trunk they took 5.5 fF more from avdd on one side than the other.
    set middle [expr {([dict get $units z1] + [dict get $units g1]) / 2.0}]
    set zero [haylet_draw_zero_switches [dict get $port_x g2] $switch_y \
        [dict create zm1 [expr {$middle - 0.6}] zm2 [expr {$middle + 0.6}]]]
    array set zero_riser [dict get $zero risers]
    array set zero_line [dict get $zero lines]

    # The two units of a half meet at the bottom, and z1 and z2 rise
    # from the row to their buses.
    set bottom [dict get $rz bottom]
    foreach {net y_link units_joined} [list zm1 [expr {$bottom - 0.6}] {z1 g1} \
                                            zm2 [expr {$bottom + 0.6}] {z2 g2}] {
        set x $zero_riser($net)
        foreach unit $units_joined {
            haylet_via m1 m2 [dict get $units $unit] $y_link
        }
        haylet_hwire m2 $y_link [expr {[dict get $units [lindex $units_joined 0]] - 0.3}] \
            [expr {[dict get $units [lindex $units_joined 1]] + 0.3}] 0.6
        haylet_via m2 m3 $x $y_link
        haylet_vwire m3 $x $y_link $zero_line($net) 0.4
    }
    foreach net {z1 z2} {
        set x $zero_riser($net)
        haylet_vwire m3 $x $zero_line($net) [dict get $buses $net] 0.8
        haylet_via m3 m4 $x [dict get $buses $net]
    }

    # The gate lines carry on to these switches, with a metal3 hop over
    # the outp stub.
    set x_outp [dict get $port_x outp]
    foreach net {m5 m5_b} {
        set y [lindex $::haylet_passives_port($net) 1]
        haylet_hwire m2 $y [dict get $zero gate_left] [expr {$x_outp - 0.9}] 0.5
        haylet_via m2 m3 [expr {$x_outp - 0.9}] $y
        haylet_hwire m3 $y [expr {$x_outp - 0.9}] [expr {$x_outp + 0.9}] 0.5
        haylet_via m2 m3 [expr {$x_outp + 0.9}] $y
        haylet_hwire m2 $y [expr {$x_outp + 0.9}] [expr {$gate_left + 0.25}] 0.5
    }

    haylet_port avss m3 [lindex $channel_avss 0] [expr {$top_edge - 0.6}] 1.2 1.2 [incr index]

    select top cell
    set ::haylet_passives_bbox [lmap value [box values] {expr {$value / 200.0}}]
    return $::haylet_passives_bbox
}
