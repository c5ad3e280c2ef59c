# ------------------------------------------------------------------
# haylet_ota_core.tcl  The MOSFETs of haylet_ota, drawn in Magic
# ------------------------------------------------------------------
# Source this file in a Magic session with the sky130A tech, then call
# haylet_draw_ota_core. It creates and fills the cell haylet_ota_core
# with every MOSFET of cells/haylet_ota.spice. The resistors and
# capacitors of the OTA live in the shared resistor and capacitor
# arrays above the OTA, so the cell stops at their nets: g1, g2, cms,
# outp and outn leave on the top edge.
#
# Floorplan, bottom to top, mirrored about the signal axis x = 119.4 um:
#   bottom ports  avdd pd ibias avss (left), vcm (right)
#   C0            ptap, source tracks of N1
#   N1            SVT NMOS: xm7 xbl1 xsib xmb xmt xme xinvn xbl2 xm8
#   C1            drain tracks of N1, ptap, source tracks of N2
#   N2            LVT NMOS: xmtc, input pair ABBA with a dummy at each
#                 end, xe1 xe2
#   C2            drain tracks of N2, ptap, nwell edge, ntap, source
#                 tracks of P
#   P             PMOS in one nwell: xscm xinvp xhd xsg1 xm5,
#                 loads L1 L2 D1 D2 L2 L1, xm6 xsg2 xsref
#   C3            drain tracks of P, ntap
#   top ports     g1 outp inp (left), inn outn g2 cms (right), and
#                 unlabelled pads on both avss and both avdd trunks
#
# Wiring is by hand, in three layers with fixed roles:
#   metal1  device terminals, gate jumpers straight up or down from a
#           gate contact to its track, and the ntaps' jumpers
#   metal2  horizontal tracks in the channels, one per net and half,
#           and avss shields
#   metal3  vertical: a stub from each source or drain column (stacked
#           via1 and via2 on the column) to its track, and the trunks
#           in the zones left and right of the devices
# Drain columns (even columns of a generator device) go up, source
# columns (odd) go down, so the stubs of two neighbouring columns never
# share a height. Tracks of the row below sit in the lower half of a
# channel, tracks of the row above in the upper half.
#
# Each half of the OTA sees the same wiring as its mirror image. The
# trunks of g1 outp inp and of inn outn g2 sit innermost, between two
# full-height avss trunks. Mates whose tracks do not overlap share one
# height, mates that do overlap lie next to each other between avss
# shields, and every other track runs symmetric about the axis, so it
# passes both mates alike. The nwell and its ntaps stop short of the
# trunk zones, so no trunk crosses avdd there.
#
# All coordinates are internal units of 5 nm (200 to the um).
#
# On return haylet_ota_core is the cell being edited (load the caller's
# own cell again), the Tcl array haylet_ota_port(NAME) holds
# {x y layer} of each port pad's centre in um, haylet_ota_bbox holds
# {llx lly urx ury} in um, and the proc returns that box too.

proc haylet_draw_ota_core {} {
    global haylet_ota_port haylet_ota_bbox

    set saveunits [units]
    set savesnap [snap]
    units internal
    snap internal
    load haylet_ota_core
    select top cell
    # start from an empty cell
    catch {select area; delete}
    box values 0 0 0 0

    # ------------------------------------------------------------------
    # Helpers (lambdas, so the script defines one proc)
    # ------------------------------------------------------------------
    set rect {{layer x0 y0 x1 y1} {
        box values [expr {int($x0)}] [expr {int($y0)}] [expr {int($x1)}] [expr {int($y1)}]
        paint $layer
    }}
    # um to internal units, checked to lie on the 5 nm grid
    set I {{v} {
        set r [expr {round($v * 200.0)}]
        if {abs($r - $v * 200.0) > 1e-6} {error "off grid: $v um"}
        return $r
    }}

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------
    # name kind W L nf cx(um) row column-nets gate-net gate-side [flip]
    # kind: n = nfet_01v8, nl = nfet_01v8_lvt, p = pfet_01v8,
    # pl = pfet_01v8_lvt. W is per finger. Columns run left to right,
    # drain first, or right to left when flip is set.
    set xc 119.4
    set devs {}

    # Row N1, SVT NMOS, mirrored about xc
    foreach {side sgn d7 dbl} {1 -1 outp g1 2 1 outn g2} {
        set nm [expr {$side == 1 ? "xm7" : "xm8"}]
        set cols {}
        for {set k 0} {$k <= 8} {incr k} {lappend cols [expr {$k % 2 ? "avss" : $d7}]}
        lappend devs [list $nm n 11 4 8 [expr {$xc + $sgn * 46.98}] N1 $cols ibias top]
        set nm [expr {$side == 1 ? "xbl1" : "xbl2"}]
        lappend devs [list $nm n 1 16 1 [expr {$xc + $sgn * 19.385}] N1 [list $dbl avss] ibias top [expr {$sgn > 0}]]
    }
    lappend devs [list xmt   n 8 2   2 $xc                    N1 {tailc avss tailc} ibias top]
    lappend devs [list xmb   n 4 2   1 [expr {$xc - 5.225}]   N1 {ibias avss} ibias top]
    lappend devs [list xme   n 8 2   1 [expr {$xc + 5.225}]   N1 {etail avss} ibias top]
    lappend devs [list xsib  n 1 0.5 1 [expr {$xc - 8.555}]   N1 {ibias avss} pd bottom]
    lappend devs [list xinvn n 1 0.5 1 [expr {$xc + 8.555}]   N1 {pdb avss} pd bottom]

    # Row N2, LVT NMOS. Input pair: ABBA five times between two dummies,
    # separate fingers all with the drain on the left. Both gates leave
    # downwards, away from the drains g1 and g2.
    set pat {D A B B A A B B A A B B A A B B A A B B A D}
    for {set i 0} {$i < 22} {incr i} {
        set x [expr {$xc + ($i - 10.5) * 5.2}]
        switch [lindex $pat $i] {
            A {lappend devs [list xm1_$i nl 10 4 1 $x N2 {g1 tail} inp bottom]}
            B {lappend devs [list xm2_$i nl 10 4 1 $x N2 {g2 tail} inn bottom]}
            D {lappend devs [list xdum_$i nl 10 4 1 $x N2 {avss avss} avss bottom]}
        }
    }
    lappend devs [list xmtc nl 10 1 4 [expr {$xc - 61.615}] N2 {tail tailc tail tailc tail} ibias bottom]
    lappend devs [list xe1  nl 4 4 1 [expr {$xc + 61.18}]  N2 {cmfb etail} cms top]
    lappend devs [list xe2  nl 4 4 1 [expr {$xc + 67.26}]  N2 {cmref etail} vcm bottom]

    # Row P, PMOS in one nwell. Loads and CMFB diodes interdigitated
    # L1 L2 D1 D2 L2 L1, drains on the left; xm5 and xm6 mirrored.
    set lpat {L1 L2 D1 D2 L2 L1}
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {$xc + ($i - 2.5) * 4.2}]
        switch [lindex $lpat $i] {
            L1 {lappend devs [list xl1_$i pl 6 3 1 $x P {g1 avdd} cmfb top]}
            L2 {lappend devs [list xl2_$i pl 6 3 1 $x P {g2 avdd} cmfb top]}
            D1 {lappend devs [list xd1 pl 6.25 3 1 $x P {cmfb avdd} cmfb top]}
            D2 {lappend devs [list xd2 pl 6.25 3 1 $x P {cmref avdd} cmref top]}
        }
    }
    foreach {nm sgn dn gn} {xm5 -1 outp g1 xm6 1 outn g2} {
        set cols {}
        for {set k 0} {$k <= 12} {incr k} {lappend cols [expr {$k % 2 ? "avdd2" : $dn}]}
        lappend devs [list $nm pl 12 1.2 12 [expr {$xc + $sgn * 23.375}] P $cols $gn top]
    }
    # xhd's even columns are its source (avdd), odd ones avdd2
    lappend devs [list xhd   p 5 0.35 6 [expr {$xc - 39.105}] P {avdd avdd2 avdd avdd2 avdd avdd2 avdd} pd bottom]
    lappend devs [list xsg1  p 1 0.5 1 [expr {$xc - 35.0}]   P {g1 avdd} pdb top]
    lappend devs [list xinvp p 1 0.5 1 [expr {$xc - 43.21}]  P {pdb avdd} pd bottom]
    lappend devs [list xscm  p 1 0.5 1 [expr {$xc - 45.79}]  P {cmfb avdd} pdb top]
    lappend devs [list xsg2  p 1 0.5 1 [expr {$xc + 35.0}]   P {g2 avdd} pdb top 1]
    lappend devs [list xsref p 1 0.5 1 [expr {$xc + 37.58}]  P {cmref avdd} pdb top]

    # ------------------------------------------------------------------
    # Trunks (metal3, vertical) and ports
    # ------------------------------------------------------------------
    # net and x in um. The signal trunks are mirrored about xc, and
    # avss and avdd have a trunk on each side.
    set trunks {
        avdd 1.4  pd 3.4  ibias 5.4  tailc 7.4  tail 9.4  pdb 11.4  avss 13.4
        g1 15.4  outp 17.4  inp 19.4
        inn 219.4  outn 221.4  g2 223.4
        avss 225.4  cms 227.4  vcm 229.4  etail 231.4  cmfb 233.4  cmref 235.4  avdd 237.4
    }
    set topports {inp inn outp outn g1 g2 cms}
    set botports {avdd avss pd vcm ibias}
    set fullheight {avss avdd}
    set mates {g1 g2 g2 g1 outp outn outn outp inp inn inn inp}
    set trunkx [dict create]
    foreach {net x} $trunks {dict lappend trunkx $net $x}

    # ------------------------------------------------------------------
    # Geometry of each device, and the nets of each channel half
    # ------------------------------------------------------------------
    # Channel halves: row N1 drains go to C1lo, sources to C0hi; N2 to
    # C2lo and C1hi; P to C3lo and C2hi.
    set upch  [dict create N1 C1lo N2 C2lo P C3lo]
    set dnch  [dict create N1 C0hi N2 C1hi P C2hi]
    set halves {C0hi C1lo C1hi C2lo C2hi C3lo}
    foreach h $halves {set hnets($h) {}}

    # Track order in each half, bottom to top. a|b puts two mates on one
    # height, =avss is a shield. Nets whose devices sit on one side only
    # stay clear of the mates' tracks, so their stubs cross neither.
    set order [dict create \
        C0hi {avss pd} \
        C1lo {g1|g2 outp|outn ibias tailc etail pdb} \
        C1hi {tail =avss inp inn avss tailc ibias etail vcm} \
        C2lo {tail cmfb cms cmref avss g1 g2 =avss} \
        C2hi {avdd avdd2 pd} \
        C3lo {cmfb cmref avdd pdb outp|outn =avss g1 g2 =avss}]

    set rowhalf [dict create]
    foreach d $devs {
        lassign $d nm kind W L nf cx row cols gnet gside
        set gpc [expr {[string index $kind 0] eq "p" ? 64 : 55}]
        set hh [expr {[apply $I $W] / 2 + $gpc + 100}]
        if {![dict exists $rowhalf $row] || [dict get $rowhalf $row] < $hh} {
            dict set rowhalf $row $hh
        }
        set k 0
        foreach net $cols {
            set h [expr {$k % 2 ? [dict get $dnch $row] : [dict get $upch $row]}]
            if {[lsearch $hnets($h) $net] < 0} {lappend hnets($h) $net}
            incr k
        }
        set h [expr {$gside eq "top" ? [dict get $upch $row] : [dict get $dnch $row]}]
        if {[lsearch $hnets($h) $gnet] < 0} {lappend hnets($h) $gnet}
    }

    # hnets(half) becomes the list of slots, each one height
    foreach h $halves {
        set slots {}
        set placed {}
        foreach slot [dict get $order $h] {
            if {[string index $slot 0] eq "="} {
                lappend slots $slot
                continue
            }
            set members {}
            foreach n [split $slot |] {
                if {[lsearch $hnets($h) $n] >= 0} {lappend members $n}
            }
            if {$members ne {}} {
                lappend slots [join $members |]
                lappend placed {*}$members
            }
        }
        foreach n $hnets($h) {
            if {[lsearch $placed $n] < 0} {error "net $n has no place in $h"}
        }
        set hnets($h) $slots
    }
    set shields {}
    set slotproc {{h slot y} {
        upvar 1 ty ty shields shields
        if {[string index $slot 0] eq "="} {
            lappend shields [list $h [string range $slot 1 end] $y]
        } else {
            foreach n [split $slot |] {set ty($h,$n) $y}
        }
    }}

    # ------------------------------------------------------------------
    # Vertical plan
    # ------------------------------------------------------------------
    set pitch 160     ;# track pitch 0.8 um, tracks 0.4 um wide
    set y 240         ;# bottom port pads take 1.2 um
    # C0: tap, then source tracks of N1
    set tapy(C0) [expr {$y + 160}]
    set y [expr {$tapy(C0) + 60 + 140}]
    foreach n $hnets(C0hi) {apply $slotproc C0hi $n $y; incr y $pitch}
    set y [expr {$y - $pitch + 40 + 120}]
    foreach {row lo hi ch} {N1 C1lo C1hi C1 N2 C2lo C2hi C2 P C3lo {} C3} {
        set hr [dict get $rowhalf $row]
        set rowy($row) [expr {$y + $hr}]
        set y [expr {$y + 2 * $hr + 120}]
        foreach n $hnets($lo) {apply $slotproc $lo $n $y; incr y $pitch}
        set y [expr {$y - $pitch + 40}]
        if {$ch eq "C2"} {
            # a ptap above N2 for latch-up, then the nwell edge and
            # an ntap within it
            set tapy(C2p) [expr {$y + 160}]
            set nwy0 [expr {$tapy(C2p) + 60 + 140}]
            set tapy($ch) [expr {$nwy0 + 60 + 60}]
        } else {
            set tapy($ch) [expr {$y + 160}]
        }
        set y [expr {$tapy($ch) + 60 + 140}]
        if {$hi ne {}} {
            foreach n $hnets($hi) {apply $slotproc $hi $n $y; incr y $pitch}
            set y [expr {$y - $pitch + 40 + 120}]
        }
    }
    set ytop [expr {$y + 240}]
    foreach r {N1 N2 P} {puts "haylet_ota_core: row $r at [expr {$rowy($r) / 200.0}] um"}

    # ------------------------------------------------------------------
    # Place the devices and wire their terminals to the tracks
    # ------------------------------------------------------------------
    set gen [dict create n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt \
                 p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt]
    # x range reached on each track: trk(half,net) = {xmin xmax}
    array set trk {}
    set devxmin 1e9
    set devxmax -1e9
    foreach d $devs {
        lassign $d nm kind W L nf cx row cols gnet gside flip
        set Wi [apply $I $W]
        set Li [apply $I $L]
        set cxi [apply $I $cx]
        set cy $rowy($row)
        set gpc [expr {[string index $kind 0] eq "p" ? 64 : 55}]

        box values 0 0 0 0
        magic::gencell sky130::[dict get $gen $kind] $nm \
            w $W l $L nf $nf m 1 guard 0 topc 1 botc 1
        select cell $nm
        lassign [box values] bx0 by0 bx1 by1
        set dxm [expr {$cxi - ($bx1 - $bx0) / 2 - $bx0}]
        set dym [expr {$cy - ($by1 - $by0) / 2 - $by0}]
        if {(($bx1 - $bx0) % 2) || (($by1 - $by0) % 2)} {error "$nm: odd bounding box"}
        if {$dxm >= 0} {move e $dxm} else {move w [expr {-$dxm}]}
        if {$dym >= 0} {move n $dym} else {move s [expr {-$dym}]}
        select clear
        set devxmin [expr {min($devxmin, $cxi - ($bx1 - $bx0) / 2)}]
        set devxmax [expr {max($devxmax, $cxi + ($bx1 - $bx0) / 2)}]

        set corex [expr {$nf * $Li + 58 * $nf + 58}]
        set x0 [expr {$cxi - $corex / 2}]
        # source and drain columns
        set k 0
        foreach net $cols {
            set position [expr {$flip eq "1" ? $nf - $k : $k}]
            set x [expr {$x0 + 29 + $position * ($Li + 58)}]
            if {$k % 2} {
                set h [dict get $dnch $row]
                set ys [expr {$cy - $Wi / 2 + 38}]
            } else {
                set h [dict get $upch $row]
                set ys [expr {$cy + $Wi / 2 - 38}]
            }
            set t $ty($h,$net)
            apply $rect metal1 [expr {$x - 26}] [expr {$ys - 32}] [expr {$x + 26}] [expr {$ys + 32}]
            apply $rect via1   [expr {$x - 26}] [expr {$ys - 26}] [expr {$x + 26}] [expr {$ys + 26}]
            apply $rect metal2 [expr {$x - 38}] [expr {$ys - 38}] [expr {$x + 38}] [expr {$ys + 38}]
            apply $rect via2   [expr {$x - 28}] [expr {$ys - 28}] [expr {$x + 28}] [expr {$ys + 28}]
            apply $rect metal3 [expr {$x - 34}] [expr {min($ys, $t) - 34}] [expr {$x + 34}] [expr {max($ys, $t) + 34}]
            apply $rect via2   [expr {$x - 28}] [expr {$t - 28}] [expr {$x + 28}] [expr {$t + 28}]
            lappend trk($h,$net) $x
            incr k
        }
        # gates: a metal1 jumper from each finger's contact to the track
        if {$gside eq "top"} {
            set h [dict get $upch $row]
            set yp [expr {$cy + $Wi / 2 + $gpc}]
        } else {
            set h [dict get $dnch $row]
            set yp [expr {$cy - $Wi / 2 - $gpc}]
        }
        set t $ty($h,$gnet)
        set jw [expr {min($Li - 8, 160) / 2}]
        if {$nf > 1} {
            # strap the gate contacts of all fingers, top and bottom,
            # which also gives small ones their metal1 area
            set ga [expr {$x0 + 58 + $Li / 2}]
            set gb [expr {$ga + ($nf - 1) * ($Li + 58)}]
            set pw [expr {$Li / 2 - 4}]
            foreach yy [list [expr {$cy + $Wi / 2 + $gpc}] [expr {$cy - $Wi / 2 - $gpc}]] {
                apply $rect metal1 [expr {$ga - $pw}] [expr {$yy - 23}] [expr {$gb + $pw}] [expr {$yy + 23}]
            }
        }
        for {set f 0} {$f < $nf} {incr f} {
            set gx [expr {$x0 + 58 + $Li / 2 + $f * ($Li + 58)}]
            if {$gside eq "top"} {
                set ja $yp; set jb [expr {$t + 38}]
            } else {
                set ja [expr {$t - 38}]; set jb $yp
            }
            apply $rect metal1 [expr {$gx - $jw}] $ja [expr {$gx + $jw}] $jb
            apply $rect via1   [expr {$gx - 26}] [expr {$t - 26}] [expr {$gx + 26}] [expr {$t + 26}]
            lappend trk($h,$gnet) $gx
        }
    }

    # ------------------------------------------------------------------
    # Taps: ptap under N1 and between the rows, ntap in C2 and C3
    # ------------------------------------------------------------------
    # The ptaps run from one avss trunk to the other. Each ntap reaches
    # the avdd track beside it through two mirrored metal1 jumpers.
    set xci [apply $I $xc]
    lassign [lmap x [dict get $trunkx avss] {apply $I $x}] avss_left avss_right
    set well_x0 [apply $I 21.5]
    set well_x1 [expr {2 * $xci - $well_x0}]
    set jumper_x [apply $I 23.2]
    foreach {ch net} {C0 avss C1 avss C2p avss C2 avdd C3 avdd} {
        set t $tapy($ch)
        if {$net eq "avss"} {
            set d psd; set c psc
            set x0 [expr {$avss_left - 100}]; set x1 [expr {$avss_right + 100}]
        } else {
            set d nsd; set c nsc
            set x0 [expr {$well_x0 + 180}]; set x1 [expr {$well_x1 - 180}]
        }
        apply $rect $d $x0 [expr {$t - 60}] $x1 [expr {$t + 60}]
        apply $rect $c [expr {$x0 + 40}] [expr {$t - 17}] [expr {$x1 - 40}] [expr {$t + 17}]
        apply $rect li [expr {$x0 + 20}] [expr {$t - 30}] [expr {$x1 - 20}] [expr {$t + 30}]
        if {$net eq "avss"} {
            foreach x [list $avss_left $avss_right] {
                apply $rect mcon   [expr {$x - 17}] [expr {$t - 17}] [expr {$x + 17}] [expr {$t + 17}]
                apply $rect metal1 [expr {$x - 32}] [expr {$t - 32}] [expr {$x + 32}] [expr {$t + 32}]
                apply $rect via1   [expr {$x - 26}] [expr {$t - 26}] [expr {$x + 26}] [expr {$t + 26}]
                apply $rect metal2 [expr {$x - 38}] [expr {$t - 38}] [expr {$x + 38}] [expr {$t + 38}]
                apply $rect via2   [expr {$x - 28}] [expr {$t - 28}] [expr {$x + 28}] [expr {$t + 28}]
            }
            lappend tapys(avss) $t
        } else {
            set h [expr {$ch eq "C2" ? "C2hi" : "C3lo"}]
            set track $ty($h,avdd)
            foreach x [list $jumper_x [expr {2 * $xci - $jumper_x}]] {
                apply $rect mcon   [expr {$x - 17}] [expr {$t - 17}] [expr {$x + 17}] [expr {$t + 17}]
                apply $rect metal1 [expr {$x - 32}] [expr {min($t, $track) - 32}] [expr {$x + 32}] [expr {max($t, $track) + 32}]
                apply $rect via1   [expr {$x - 26}] [expr {$track - 26}] [expr {$x + 26}] [expr {$track + 26}]
                lappend trk($h,avdd) $x
            }
        }
    }
    # one nwell over the PMOS row and its two ntaps
    apply $rect nwell $well_x0 $nwy0 $well_x1 [expr {$tapy(C3) + 60 + 180}]

    # ------------------------------------------------------------------
    # Tracks, shields and trunks
    # ------------------------------------------------------------------
    # A net without a mate gets a track symmetric about the axis, and a
    # net with one reaches at least as far as the mirror image of its
    # mate's track.
    array set reach {}
    foreach key [array names trk] {
        lassign [split $key ,] h net
        set xs $trk($key)
        if {[dict exists $trunkx $net]} {
            lappend xs {*}[lmap x [dict get $trunkx $net] {apply $I $x}]
        }
        set reach($key) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    array set span {}
    foreach key [array names trk] {
        lassign [split $key ,] h net
        set t $ty($h,$net)
        lassign $reach($key) xa xb
        set xs [list $xa $xb]
        if {![dict exists $mates $net]} {
            lappend xs [expr {2 * $xci - $xa}] [expr {2 * $xci - $xb}]
        } elseif {[info exists reach($h,[dict get $mates $net])]} {
            foreach x $reach($h,[dict get $mates $net]) {lappend xs [expr {2 * $xci - $x}]}
        }
        set own {}
        if {[dict exists $trunkx $net]} {
            set own [lmap x [dict get $trunkx $net] {apply $I $x}]
        }
        foreach x $own {
            apply $rect via2 [expr {$x - 28}] [expr {$t - 28}] [expr {$x + 28}] [expr {$t + 28}]
            lappend span($net,$x) $t
        }
        set xa [tcl::mathfunc::min {*}$xs]
        set xb [tcl::mathfunc::max {*}$xs]
        apply $rect metal2 [expr {$xa - 60}] [expr {$t - 40}] [expr {$xb + 60}] [expr {$t + 40}]
    }
    foreach shield $shields {
        lassign $shield h net t
        set own [lmap x [dict get $trunkx $net] {apply $I $x}]
        foreach x $own {
            apply $rect via2 [expr {$x - 28}] [expr {$t - 28}] [expr {$x + 28}] [expr {$t + 28}]
            lappend span($net,$x) $t
        }
        apply $rect metal2 [expr {[tcl::mathfunc::min {*}$own] - 60}] [expr {$t - 40}] \
            [expr {[tcl::mathfunc::max {*}$own] + 60}] [expr {$t + 40}]
    }
    foreach {net x} $trunks {
        set x [apply $I $x]
        if {[lsearch $fullheight $net] >= 0} {
            set ya 0; set yb $ytop
        } else {
            set ys $span($net,$x)
            set ya [expr {[tcl::mathfunc::min {*}$ys] - 60}]
            set yb [expr {[tcl::mathfunc::max {*}$ys] + 60}]
            if {[lsearch $botports $net] >= 0} {set ya 0}
            if {[lsearch $topports $net] >= 0} {set yb $ytop}
        }
        apply $rect metal3 [expr {$x - 60}] $ya [expr {$x + 60}] $yb
    }

    # ------------------------------------------------------------------
    # Ports: 1.2 um metal3 pads on the top and bottom edges
    # ------------------------------------------------------------------
    # The ports take the first trunk of their net. Both trunks of avss
    # and avdd also get an unlabelled pad on the top edge, named
    # avss_left and so on in haylet_ota_port.
    array unset haylet_ota_port
    set idx 1
    foreach net [concat $topports $botports] {
        set x [apply $I [lindex [dict get $trunkx $net] 0]]
        if {[lsearch $topports $net] >= 0} {
            set ya [expr {$ytop - 240}]; set yb $ytop
        } else {
            set ya 0; set yb 240
        }
        apply $rect metal3 [expr {$x - 120}] $ya [expr {$x + 120}] $yb
        box values [expr {$x - 120}] $ya [expr {$x + 120}] $yb
        label $net c metal3
        port make $idx
        incr idx
        set haylet_ota_port($net) [list [expr {$x / 200.0}] [expr {($ya + $yb) / 400.0}] metal3]
    }
    foreach net $fullheight {
        foreach x [dict get $trunkx $net] side {left right} {
            set x [apply $I $x]
            set ya [expr {$ytop - 240}]
            apply $rect metal3 [expr {$x - 120}] $ya [expr {$x + 120}] $ytop
            set haylet_ota_port(${net}_$side) [list [expr {$x / 200.0}] [expr {($ya + $ytop) / 400.0}] metal3]
        }
    }

    select top cell
    lassign [box values] bx0 by0 bx1 by1
    set haylet_ota_bbox [list [expr {$bx0 / 200.0}] [expr {$by0 / 200.0}] \
                             [expr {$bx1 / 200.0}] [expr {$by1 / 200.0}]]
    select clear
    snap $savesnap
    units {*}$saveunits
    return $haylet_ota_bbox
}
