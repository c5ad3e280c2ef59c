# ------------------------------------------------------------------
# haylet_integrator.tcl  One integrator: OTA, arrays and their wiring
# ------------------------------------------------------------------
# Sourced by haylet_integ_a.tcl and haylet_integ_b.tcl once they have
# set haylet_cell, haylet_array_pins and the resistor array's
# parameters. Writes build/layout/$haylet_cell.gds.

set here [file dirname [info script]]
source [file join $here haylet_ota_core.tcl]
source [file join $here haylet_integ_passives.tcl]
source [file join $here haylet_mode_switches.tcl]

# ------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------

haylet_draw_ota_core
haylet_draw_passives

# The OTA sits under the capacitor array, right of the resistor array,
# with a routing channel between its top edge and the array's ports.
# Its bottom edge is the cell's, and its signal axis is the array's.
set axis  [lindex $haylet_passives_port(cms) 0]
set ota_x [expr {$axis - 119.4}]
set ota_y [lindex $haylet_passives_bbox 1]

load $haylet_cell -silent

# getcell puts the lower left corner of the cell's box at the box
lassign $haylet_passives_bbox passives_llx passives_lly
haylet_box $passives_llx $passives_lly $passives_llx $passives_lly
getcell ${haylet_cell}_passives
lassign $haylet_ota_bbox ota_llx ota_lly
haylet_box [expr {$ota_x + $ota_llx}] [expr {$ota_y + $ota_lly}] [expr {$ota_x + $ota_llx}] [expr {$ota_y + $ota_lly}]
getcell haylet_ota_core

proc ota_port {net} {
    lassign $::haylet_ota_port($net) x y
    return [list [expr {$x + $::ota_x}] [expr {$y + $::ota_y}]]
}

proc passives_port {net} {
    lassign $::haylet_passives_port($net) x y
    return [list $x $y]
}

# ------------------------------------------------------------------
# Channel between the arrays and the OTA
# ------------------------------------------------------------------
# One metal2 track a net, metal3 stubs from each port down or up to
# it. Every stub has its own x. Track 1 is the highest.

set ota_top [expr {$ota_y + [lindex $haylet_ota_bbox 3]}]
set pad_low [expr {[lindex [passives_port outp] 1] - 1.0}]
set pitch   1.5
set lowest  [expr {$ota_top + 1.6}]
proc track_y {index} {
    return [expr {$::lowest + (9 - $index) * $::pitch}]
}
if {[track_y 1] + 0.4 > $pad_low - 1.0} {error "channel does not fit under the ports"}

# net, OTA port, track
set channel {
    outp outp 1
    outn outn 1
    g1   g1   3
    g2   g2   4
    gn   inn  6
    gp   inp  7
    cms  cms  9
}

# g1 and g2 both run from the zero resistors to the far side of the
# OTA, so the two see the same length and the same crossings. cms runs
# symmetric about the axis.
set g_left  [tcl::mathfunc::min [lindex [passives_port g1] 0] [lindex [passives_port g2] 0]]
set g_right [tcl::mathfunc::max [lindex [ota_port g1] 0] [lindex [ota_port g2] 0]]

foreach {net ota_net track} $channel {
    set y [track_y $track]
    lassign [passives_port $net] upper_x upper_y
    lassign [ota_port $ota_net] lower_x lower_y

    haylet_vwire m3 $upper_x $y $pad_low 0.8
    haylet_via m2 m3 $upper_x $y
    haylet_vwire m3 $lower_x [expr {$ota_top - 0.6}] $y 0.8
    haylet_via m2 m3 $lower_x $y

    set left  [expr {min($upper_x, $lower_x)}]
    set right [expr {max($upper_x, $lower_x)}]
    switch $net {
        g1 - g2 {set left $g_left; set right $g_right}
        cms     {set left [expr {2 * $axis - $right}]}
    }
    haylet_hwire m2 $y [expr {$left - 0.4}] [expr {$right + 0.4}] 0.8
}

# avss shields on tracks 2, 5 and 8 keep every pair of mates between
# the same neighbours. They tie both avss trunks of the OTA to the
# arrays' full-height avss riser, which is the ground between the
# blocks.
lassign [ota_port avss_left] shield_left_x
lassign [ota_port avss_right] shield_right_x
lassign [passives_port avss] ground_x
foreach x [list $shield_left_x $shield_right_x] {
    haylet_vwire m3 $x [expr {$ota_top - 0.6}] [track_y 2] 0.8
}
foreach track {2 5 8} {
    set y [track_y $track]
    haylet_hwire m2 $y [expr {$ground_x - 0.4}] [expr {$shield_right_x + 0.4}] 0.8
    foreach x [list $ground_x $shield_left_x $shield_right_x] {
        haylet_via m2 m3 $x $y
    }
}

# ------------------------------------------------------------------
# Supplies of the mode switches
# ------------------------------------------------------------------
# Each half of the switches takes avdd from the OTA's avdd trunk on
# its own side, so no avdd wire passes a virtual ground's stub.

foreach {trunk half} {avdd_left p avdd_right n} {
    lassign [ota_port $trunk] supply_x supply_y
    lassign [passives_port switch_avdd_$half] line_x line_y
    haylet_via m3 m4 $supply_x $supply_y
    haylet_vwire m4 $supply_x [expr {$supply_y - 0.35}] [expr {$line_y + 0.4}] 0.8
    haylet_hwire m4 $line_y [expr {min($supply_x, $line_x) - 0.4}] [expr {max($supply_x, $line_x) + 0.4}] 0.8
}

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------
# Each pin is labelled on metal in this cell, over its block's pad.

set index 0
foreach net $haylet_array_pins {
    lassign [passives_port $net] x y
    haylet_square m3 $x $y 1.2
    haylet_box [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    label $net center m3
    port make [incr index]
}
foreach net {avdd avss pd vcm ibias} {
    lassign [ota_port $net] x y
    haylet_square m3 $x $y 1.2
    haylet_box [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    label $net center m3
    port make [incr index]
}
foreach net {m5 m5_b} {
    lassign [passives_port $net] x y
    haylet_paint m2 [expr {$x - 1.0}] [expr {$y - 0.25}] $x [expr {$y + 0.25}]
    haylet_box [expr {$x - 1.0}] [expr {$y - 0.25}] $x [expr {$y + 0.25}]
    label $net center m2
    port make [incr index]
}

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/$haylet_cell.gds
quit -noprompt
