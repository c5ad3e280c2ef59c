# ------------------------------------------------------------------
# haylet_integ_a.tcl  Integrator A: OTA, arrays and their wiring
# ------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/haylet_integ_a.tcl
# It writes build/layout/haylet_integ_a.gds.

set here [file dirname [info script]]
source [file join $here haylet_ota_core.tcl]
source [file join $here haylet_integ_a_passives.tcl]
source [file join $here haylet_mode_switches.tcl]

# ------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------

haylet_draw_ota_core
haylet_draw_passives

# The OTA sits under the capacitor array, right of the resistor array,
# with a routing channel between its top edge and the array's ports.
# Its bottom edge is the cell's.
set ota_x 200.0
set ota_y 0.0

load haylet_integ_a -silent
box 0um 0um 0um 0um
getcell haylet_integ_a_passives
haylet_box $ota_x $ota_y $ota_x $ota_y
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
# it. Every stub has its own x, so stubs cross only other nets' tracks.

set ota_top   [expr {$ota_y + [lindex $haylet_ota_bbox 3]}]
set pad_low   [expr {[lindex [passives_port outp] 1] - 1.0}]
set right_pin [expr {[lindex $haylet_passives_bbox 2] + 2.5}]

# net, OTA port, track y, whether the track runs on to a pin at the right edge
set channel {
    g1   g1   92.0 0
    g2   g2   90.0 0
    outp outp 88.0 1
    gn   inn  86.0 1
    cms  cms  84.0 0
    gp   inp  82.0 1
    outn outn 80.0 1
}

set index 0
foreach {net ota_net track pin} $channel {
    lassign [passives_port $net] upper_x upper_y
    lassign [ota_port $ota_net] lower_x lower_y

    haylet_vwire m3 $upper_x $track $pad_low 0.8
    haylet_via m2 m3 $upper_x $track
    haylet_vwire m3 $lower_x [expr {$ota_top - 0.6}] $track 0.8
    haylet_via m2 m3 $lower_x $track

    set left  [expr {min($upper_x, $lower_x) - 0.4}]
    set right [expr {max($upper_x, $lower_x) + 0.4}]
    if {$pin} {
        set right $right_pin
        haylet_paint m2 [expr {$right - 1.0}] [expr {$track - 0.4}] $right [expr {$track + 0.4}]
        haylet_box [expr {$right - 1.0}] [expr {$track - 0.4}] $right [expr {$track + 0.4}]
        label $net center m2
        port make [incr index]
    }
    haylet_hwire m2 $track $left $right 0.8
}

# ------------------------------------------------------------------
# Ground between the blocks
# ------------------------------------------------------------------
# The arrays' ground leaves on metal4 along their top edge. A metal4
# wire runs from the OTA's ground pad left into the gap beside the
# resistor array and up to it, clear of the capacitor buses.

lassign [ota_port avss] ground_x ground_y
lassign [passives_port avss] array_ground_x array_ground_y
set riser_x $array_ground_x
haylet_via m3 m4 $ground_x $ground_y
haylet_hwire m4 $ground_y $riser_x [expr {$ground_x + 0.35}] 1.2
haylet_vwire m4 $riser_x [expr {$ground_y - 0.6}] $array_ground_y 1.2
haylet_via m3 m4 $riser_x $array_ground_y

# ------------------------------------------------------------------
# Supplies of the mode switches
# ------------------------------------------------------------------
# avdd rises on metal4 over the OTA's own avdd trunk. avss leaves the
# ground riser above the top of the avdd wire, so the two never cross.

lassign [ota_port avdd] supply_x supply_y
lassign [passives_port switch_avdd] line_x line_y
haylet_via m3 m4 $supply_x $supply_y
haylet_vwire m4 $supply_x [expr {$supply_y - 0.35}] [expr {$line_y + 0.4}] 0.8
haylet_hwire m4 $line_y [expr {$supply_x - 0.4}] $line_x 0.8

lassign [passives_port switch_avss] line_x line_y
haylet_hwire m4 $line_y [expr {$riser_x - 0.6}] $line_x 0.8

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------
# Each pin is labelled on metal in this cell, over its block's pad.

foreach net {inp inn fbp fbn} {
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
    haylet_hwire m2 $y $x $right_pin 0.5
    haylet_paint m2 [expr {$right_pin - 1.0}] [expr {$y - 0.4}] $right_pin [expr {$y + 0.4}]
    haylet_box [expr {$right_pin - 1.0}] [expr {$y - 0.4}] $right_pin [expr {$y + 0.4}]
    label $net center m2
    port make [incr index]
}

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/haylet_integ_a.gds
quit -noprompt
