# ------------------------------------------------------------------
# haylet_mode_switches.tcl  Switches S1 and S2 of the 5 kHz mode
# ------------------------------------------------------------------
# Uses the drawing helpers of haylet_integ_passives.tcl. Every
# coordinate is in um of the cell being edited.

# ------------------------------------------------------------------
# Devices of one half
# ------------------------------------------------------------------
# Offsets are from the virtual ground's stub, counted towards the
# output's stub.

# name  device          w  l     nf offset gate
set haylet_switch_devices {
    s2n  nfet_01v8_lvt  1  0.15  1  11.4   m5_b
    s2p  pfet_01v8_lvt  1  0.35  1   7.4   m5
    s1p  pfet_01v8_lvt  6  0.35  4   3.4   m5_b
    s1n  nfet_01v8_lvt  6  0.15  4  -3.6   m5
}
set haylet_switch_riser     -7.1
set haylet_switch_gate_y     4.3
set haylet_switch_tap_y      5.8

# The two lines of S2 both cross its 1 um terminals, so they sit close
# either side of the row's centre.
set haylet_switch_line_y {output -0.25 plate 0.25 ground -2.0}

# ------------------------------------------------------------------
# One half
# ------------------------------------------------------------------
# half is p or n, side is -1 or 1 for the output to the left or right
# of the virtual ground, y is the centre of the row. The gate lines
# at y +- haylet_switch_gate_y and the supply lines over the taps at
# y +- haylet_switch_tap_y are the caller's. The output's stub is
# joined on output_layer, m2 or m3.

proc haylet_draw_mode_switches {half side x_ground x_output output_layer y} {
    global haylet_switch_devices haylet_switch_riser haylet_switch_gate_y
    global haylet_switch_tap_y haylet_switch_line_y

    set line_y [dict create]
    dict for {net offset} $haylet_switch_line_y {
        dict set line_y $net [expr {$y + $offset}]
    }
    set gate_y(m5)   [expr {$y + $haylet_switch_gate_y}]
    set gate_y(m5_b) [expr {$y - $haylet_switch_gate_y}]

    # devices, centred on their place
    foreach {name device w l nf offset gate} $haylet_switch_devices {
        set cell xs[string index $name 1]${half}[string index $name 2]
        set x [expr {$x_ground + $side * $offset}]
        set centre($name) $x
        set gate_line($name) $gate_y($gate)
        haylet_box $x $y $x $y
        magic::gencell sky130::sky130_fd_pr__$device $cell \
            w $w l $l nf $nf m 1 guard 0 topc 1 botc 1
        select cell $cell
        lassign [lmap value [box values] {expr {$value / 200.0}}] x1 y1 x2 y2
        move e [format %.3fum [expr {$x - ($x1 + $x2) / 2.0}]]
        move n [format %.3fum [expr {$y - ($y1 + $y2) / 2.0}]]
        select clear
    }

    # terminal columns: S2 output and plate, S1 plate outside and
    # virtual ground inside
    set s2n $centre(s2n)
    set s2p $centre(s2p)
    set terminals [list \
        [expr {$s2n + $side * 0.22}] output \
        [expr {$s2n - $side * 0.22}] plate \
        [expr {$s2p + $side * 0.32}] output \
        [expr {$s2p - $side * 0.32}] plate]
    foreach {name pitch} {s1p 0.64 s1n 0.48} {
        for {set column -2} {$column <= 2} {incr column} {
            set net [expr {$column % 2 ? "ground" : "plate"}]
            lappend terminals [expr {$centre($name) + $column * $pitch}] $net
        }
    }
    foreach {x net} $terminals {
        set y_line [dict get $line_y $net]
        haylet_paint m1 [expr {$x - 0.13}] [expr {$y_line - 0.16}] [expr {$x + 0.13}] [expr {$y_line + 0.16}]
        haylet_square via1 $x $y_line 0.26
        lappend reach($net) $x
    }

    # lines: output from its stub, plate to its riser, ground across
    # its stub
    set x_riser [expr {$x_ground + $side * $haylet_switch_riser}]
    lappend reach(output) $x_output
    lappend reach(plate) $x_riser
    lappend reach(ground) $x_ground
    foreach net {output plate ground} {
        set width [expr {$net eq "ground" ? 0.4 : 0.32}]
        set left  [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.16}]
        set right [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.16}]
        haylet_hwire m2 [dict get $line_y $net] $left $right $width
    }
    if {$output_layer eq "m3"} {
        haylet_via m2 m3 $x_output [dict get $line_y output]
    }
    haylet_via m2 m3 $x_ground [dict get $line_y ground]
    haylet_via m2 m3 $x_riser [dict get $line_y plate]

    # Gates of S2 leave from one contact each. The spare contact at the
    # other end gets a longer pad to reach the minimum metal1 area.
    set x $centre(s2n)
    haylet_vwire m1 $x [expr {$y - 0.8}] $gate_line(s2n) 0.29
    haylet_via m1 m2 $x $gate_line(s2n)
    haylet_vwire m1 $x [expr {$y + 0.66}] [expr {$y + 1.05}] 0.29
    set x $centre(s2p)
    haylet_vwire m1 $x [expr {$y + 0.8}] $gate_line(s2p) 0.29
    haylet_via m1 m2 $x $gate_line(s2p)
    haylet_vwire m1 $x [expr {$y - 1.1}] [expr {$y - 0.705}] 0.31

    # gates of S1p, strapped along both rows of contacts
    set x $centre(s1p)
    foreach edge {-3.435 3.205} {
        haylet_paint m1 [expr {$x - 1.115}] [expr {$y + $edge}] [expr {$x + 1.115}] [expr {$y + $edge + 0.23}]
    }
    haylet_vwire m1 $x [expr {$y - 3.3}] $gate_line(s1p) 0.3
    haylet_via m1 m2 $x $gate_line(s1p)

    # The generator puts the contacts of S1n's short fingers on
    # alternate ends, so both straps meet in a bar on its outer side.
    set x $centre(s1n)
    set bar [expr {$x - $side * 1.715}]
    haylet_paint m1 [expr {min($x - 0.385, $bar - 0.115)}] [expr {$y + 3.16}] \
        [expr {max($x + 0.865, $bar + 0.115)}] [expr {$y + 3.39}]
    haylet_paint m1 [expr {min($x - 0.865, $bar - 0.115)}] [expr {$y - 3.39}] \
        [expr {max($x + 0.385, $bar + 0.115)}] [expr {$y - 3.16}]
    haylet_vwire m1 $bar [expr {$y - 3.39}] $gate_line(s1n) 0.23
    haylet_via m1 m2 $bar $gate_line(s1n)

    # nwell over both PMOS and their tap
    set well_inner [expr {$x_ground + $side * 1.4}]
    set well_outer [expr {$x_ground + $side * 8.6}]
    haylet_paint nwell $well_inner [expr {$y - $haylet_switch_tap_y - 0.7}] $well_outer [expr {$y + 3.9}]

    # taps, each with a stack up to its supply line; ends and stacks
    # are offsets like the devices'
    set stacks [dict create avdd {} avss {}]
    foreach {diffusion contact net y_tap ends places} [list \
            nsd nsc avdd [expr {$y - $haylet_switch_tap_y}] {2.0 8.0}  {5.0} \
            psd psc avss [expr {$y + $haylet_switch_tap_y}] {-5.9 12.3} {-3.6 11.4}] {
        lassign [lsort -real [lmap offset $ends {expr {$x_ground + $side * $offset}}]] x1 x2
        haylet_paint $diffusion $x1 [expr {$y_tap - 0.3}] $x2 [expr {$y_tap + 0.3}]
        haylet_paint $contact [expr {$x1 + 0.2}] [expr {$y_tap - 0.085}] [expr {$x2 - 0.2}] [expr {$y_tap + 0.085}]
        haylet_paint li [expr {$x1 + 0.1}] [expr {$y_tap - 0.15}] [expr {$x2 - 0.1}] [expr {$y_tap + 0.15}]
        foreach offset $places {
            set x [expr {$x_ground + $side * $offset}]
            haylet_via li m4 $x $y_tap
            dict lappend stacks $net $x
        }
    }

    return [dict create riser $x_riser stacks $stacks \
        gate_left [expr {min($centre(s2n), $bar) - 0.5}]]
}

# ------------------------------------------------------------------
# Switches of the zero resistors
# ------------------------------------------------------------------
# One transmission gate a half shorts the added unit of Rz in the
# 10 kHz mode. Both halves sit in one row, mirrored, between the g2
# port and the outp stub. Offsets are from the g2 port.

# name  device          w  l     nf offset gate
set haylet_zero_switch_devices {
    sz1n  nfet_01v8_lvt  6  0.15  1  10.0   m5_b
    sz1p  pfet_01v8_lvt  6  0.35  8  16.0   m5
    sz2p  pfet_01v8_lvt  6  0.35  8  26.0   m5
    sz2n  nfet_01v8_lvt  6  0.15  1  32.0   m5_b
}

# Lines of each net, metal2 across the terminal columns, and the x of
# the metal3 riser of z up to its bus. zm2 passes under the first
# half, so it takes a height of its own.
# net  line  riser
set haylet_zero_switch_lines {
    zm1   1.0   {}
    z1   -0.6   7.5
    z2   -0.6  34.5
    zm2  -2.0   {}
}

# x is the g2 port, y the centre of the row, and zm_risers the x of
# the metal3 risers that bring zm1 and zm2 up from the resistors. The
# gate lines and the supply lines over the taps are the caller's, as
# for S1 and S2.
proc haylet_draw_zero_switches {x y zm_risers} {
    global haylet_zero_switch_devices haylet_zero_switch_lines
    global haylet_switch_gate_y haylet_switch_tap_y

    set gate_y(m5)   [expr {$y + $haylet_switch_gate_y}]
    set gate_y(m5_b) [expr {$y - $haylet_switch_gate_y}]

    # devices, centred on their place
    foreach {name device w l nf offset gate} $haylet_zero_switch_devices {
        set centre($name) [expr {$x + $offset}]
        haylet_box $centre($name) $y $centre($name) $y
        magic::gencell sky130::sky130_fd_pr__$device x$name \
            w $w l $l nf $nf m 1 guard 0 topc 1 botc 1
        select cell x$name
        lassign [lmap value [box values] {expr {$value / 200.0}}] x1 y1 x2 y2
        move e [format %.3fum [expr {$centre($name) - ($x1 + $x2) / 2.0}]]
        move n [format %.3fum [expr {$y - ($y1 + $y2) / 2.0}]]
        select clear
    }

    # terminal columns: the outer columns of each PMOS and the NMOS
    # column away from the axis are zm, the others z
    set terminals {}
    foreach half {1 2} side {-1 1} {
        set p $centre(sz${half}p)
        for {set column -4} {$column <= 4} {incr column} {
            lappend terminals [expr {$p + $column * 0.64}] [expr {$column % 2 ? "z$half" : "zm$half"}]
        }
        set n $centre(sz${half}n)
        lappend terminals [expr {$n + $side * 0.22}] zm$half [expr {$n - $side * 0.22}] z$half
    }
    foreach {net line riser} $haylet_zero_switch_lines {
        set line_y($net) [expr {$y + $line}]
        if {$riser eq ""} {
            set riser_x($net) [dict get $zm_risers $net]
        } else {
            set riser_x($net) [expr {$x + $riser}]
        }
        set reach($net) [list $riser_x($net)]
    }
    foreach {x_column net} $terminals {
        haylet_paint m1 [expr {$x_column - 0.13}] [expr {$line_y($net) - 0.16}] \
            [expr {$x_column + 0.13}] [expr {$line_y($net) + 0.16}]
        haylet_square via1 $x_column $line_y($net) 0.26
        lappend reach($net) $x_column
    }
    foreach {net line riser} $haylet_zero_switch_lines {
        haylet_hwire m2 $line_y($net) [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.16}] \
            [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.16}] 0.32
        haylet_via m2 m3 $riser_x($net) $line_y($net)
    }

    # PMOS gates strapped along both rows of contacts, up to m5
    foreach name {sz1p sz2p} {
        set p $centre($name)
        foreach edge {-3.435 3.205} {
            haylet_paint m1 [expr {$p - 2.395}] [expr {$y + $edge}] [expr {$p + 2.395}] [expr {$y + $edge + 0.23}]
        }
        haylet_vwire m1 $p [expr {$y + 3.3}] $gate_y(m5) 0.3
        haylet_via m1 m2 $p $gate_y(m5)
    }

    # NMOS gates down to m5_b. The spare contact on top gets a longer
    # pad to reach the minimum metal1 area.
    foreach name {sz1n sz2n} {
        set n $centre($name)
        haylet_vwire m1 $n $gate_y(m5_b) [expr {$y - 3.16}] 0.29
        haylet_via m1 m2 $n $gate_y(m5_b)
        haylet_vwire m1 $n [expr {$y + 3.16}] [expr {$y + 3.55}] 0.29
    }

    # nwell over both PMOS and their tap
    set well_left  [expr {$x + 12.4}]
    set well_right [expr {$x + 29.6}]
    haylet_paint nwell $well_left [expr {$y - $haylet_switch_tap_y - 0.7}] $well_right [expr {$y + 3.9}]

    # Taps, each with stacks up to its supply line. The ntap meets the
    # avdd line of the S1 and S2 half on this side, which runs over it.
    set stacks [dict create avdd {} avss {}]
    foreach {diffusion contact net y_tap ends places} [list \
            nsd nsc avdd [expr {$y - $haylet_switch_tap_y}] {13.5 28.5} {17.0 25.0} \
            psd psc avss [expr {$y + $haylet_switch_tap_y}] {8.5 33.5}  {12.0 30.0}] {
        lassign $ends x1 x2
        set x1 [expr {$x + $x1}]
        set x2 [expr {$x + $x2}]
        haylet_paint $diffusion $x1 [expr {$y_tap - 0.3}] $x2 [expr {$y_tap + 0.3}]
        haylet_paint $contact [expr {$x1 + 0.2}] [expr {$y_tap - 0.085}] [expr {$x2 - 0.2}] [expr {$y_tap + 0.085}]
        haylet_paint li [expr {$x1 + 0.1}] [expr {$y_tap - 0.15}] [expr {$x2 - 0.1}] [expr {$y_tap + 0.15}]
        foreach offset $places {
            haylet_via li m4 [expr {$x + $offset}] $y_tap
            dict lappend stacks $net [expr {$x + $offset}]
        }
    }

    return [dict create risers [array get riser_x] lines [array get line_y] stacks $stacks \
        gate_left [expr {$centre(sz1n) - 0.5}] gate_right [expr {$centre(sz2n) + 0.5}]]
}
