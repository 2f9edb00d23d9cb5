# mantx_out: drawn output stage

# device sizes: total width, fingers, length (um); resize here and in cells/mantx_out.spice together.
# Both keep an even finger count, so that sources sit at both ends, butted against their body taps.
array set size {
    MP {150 10 0.5}
    MN {60  6  0.5}
}

# MN's deep n-well is tied to VDDH. vls sits at VL with the switch closed and follows the output while
# it is open, and the output never rises more than a junction above VDDH, so the p-well to deep n-well
# junction stays reversed in every supply state; VFL would be lower than vls whenever VFL is missing.

# Wire drops at 25 mA peak (28 mA at ff), from the port to the farthest finger, with m1 and m2 at
# 0.125 ohm/sq, via1 at 4.5 ohm and the strips 0.23 um wide:
#   out   m2 plate 6.6 um wide, half its 7.9 um length: 2 mV; on to MP's far finger, 11 via1 a drain
#         strip at 5 mA, 2 mV, and 8.5 um of strip beyond the plate, 7 mV; on to MN's, 7 via1 at
#         8.3 mA, 5 mV, and 5.5 um of strip, 7 mV: at most 14 mV
#   vddh  m2 strap, 6.5 x 10 um, fed from the west: 2 mV; vias 2 mV; MP source strips 7 mV: 11 mV
#   vls   m2 strap, 4.5 x 8.4 um, fed from the east: 3 mV; vias 5 mV; MN source strips 7 mV: 15 mV
# Mean current 0.13 mA against 0.65 mA/um on m1 and m2: a strip carries at most a third of it
# (0.2 mA/um), the straps and the plate under 0.03 mA/um.
set strap_p 6.5     ;# MP's drain and source straps, each from its end of the fingers
set strap_n 4.5     ;# MN's
set via_pitch 0.6

set top mantx_out

source [file join [file dirname [info script]] lib.tcl]

snap internal
load $top -force

# contact strips ks of a device get a column of via1 from y0 to y1
proc strip_vias {name ks y0 y1} {
    global dev via_pitch
    foreach k $ks {
        set x [lindex $dev($name,c) $k]
        for {set y [expr {$y0 + 0.16}]} {$y <= $y1 - 0.16 + 1e-6} {set y [expr {$y + $via_pitch}]} { via1 $x $y }
    }
}

# stack a tap ring's li up to m2 along one side, at x, from y0 to y1
proc ring_vias {x y0 y1} {
    global via_pitch
    for {set y [expr {$y0 + 0.16}]} {$y <= $y1 - 0.16 + 1e-6} {set y [expr {$y + $via_pitch}]} { mcon $x $y; via1 $x $y }
}

lassign $size(MP) wP nP lP
lassign $size(MN) wN nN lN
set spP [span $nP $lP]

# outer half-width: MP's n-tap ring, butted against its end sources, or the deep n-well ring if MN's
# needs more; the two rings match
set xN [expr {[span $nN $lN]/2 + $ndiff_ptap + $tap}]
set xR [expr {max($spP/2 + $ndiff_ptap + $tap, $xN + 1.16 + 0.07)}]

# butt the body tap against a source at a device's end, and carry it on to the ring
proc butt_to_ring {name end diff tap xring} {
    global dev ndiff_ptap
    butt $name $end $diff $tap
    set x [expr {$end eq "w" ? $dev($name,x0) - $ndiff_ptap : $dev($name,x1) + $ndiff_ptap}]
    if {abs($xring - $x) > 0.001} { rect $tap $x $dev($name,y0) $xring $dev($name,y1) }
}

# MN: gate pads south, sources butted against its p-well ring (vls)
device MN sky130_fd_pr__nfet_g5v0d10v5 [fw MN] $nN $lN s 0.0 0.0
set yN0 $dev(MN,y0)
set yN1 $dev(MN,y1)
set ringN0 [expr {$dev(MN,pad) - 0.115 - 0.3 - $tap}]
set ringN1 [expr {$yN1 + $ndiff_ptap + $tap}]
ring -$xN $ringN0 $xN $ringN1 mvpsd mvpsc
butt MN w mvndiff mvpsd
butt MN e mvndiff mvpsd

# deep n-well at VDDH around MN's p-well: n-tap ring and n-well over its edge
set ygn [expr {$ringN0 - 0.5}]
set xdnw [expr {$xR - 0.07}]
set dnw0 [expr {$ringN0 - 1.16}]
set dnw1 [expr {$ringN1 + 1.16}]
ring -$xR [expr {$dnw0 - 0.07}] $xR [expr {$dnw1 + 0.07}] mvnsd mvnsc
rect dnwell -$xdnw $dnw0 $xdnw $dnw1

# MP: gate pads north, above MN; its n-tap ring shares its bottom side with the deep n-well ring
set ringP0 [expr {$dnw1 + 0.07 - $tap}]
set yP0 [expr {$ringP0 + $tap + $ndiff_ptap}]
device MP sky130_fd_pr__pfet_g5v0d10v5 [fw MP] $nP $lP n 0.0 [expr {$yP0 + [fw MP]}]
identify MP
set yP1 $dev(MP,y1)
set ringP1 [expr {$dev(MP,pad) + 0.115 + 0.3 + $tap}]
ring -$xR $ringP0 $xR $ringP1 mvnsd mvnsc
butt_to_ring MP w mvpdiff mvnsd [expr {-$xR + $tap}]
if {$nP % 2 == 0} { butt_to_ring MP e mvpdiff mvnsd [expr {$xR - $tap}] }

# one n-well over MP and the deep n-well's edge, open over MN's p-well
rect nwell [expr {-$xR - $well_tap}] [expr {$dnw0 - 0.4}] [expr {$xR + $well_tap}] [expr {$ringP1 + $well_tap}]
box values [um [expr {-$xdnw + 1.03}]] [um [expr {$dnw0 + 1.03}]] [um [expr {$xdnw - 1.03}]] [um [expr {$dnw1 - 1.03}]]
erase nwell

# gates: MP's up to the gp track, MN's down to the gn track
set ygp [expr {$ringP1 + 0.5}]
set xport [expr {$xR + 1.0}]
foreach k [seq 0 [expr {$nP-1}]] { stub MP $k $ygp }
foreach k [seq 0 [expr {$nN-1}]] { stub MN $k $ygn }
track $ygp -$xport [lindex $dev(MP,g) end]
track $ygn -$xport [lindex $dev(MN,g) end]

# drains split: every other strip to one m2 plate that spans both devices (out)
set dP [seq 1 $nP 2]
set dN [seq 1 $nN 2]
set sP [seq 0 $nP 2]
set sN [seq 0 $nN 2]
strip_vias MP $dP $yP0 [expr {$yP0 + $strap_p}]
strip_vias MN $dN [expr {$yN1 - $strap_n}] $yN1
set xd {}
foreach k $dP { lappend xd [lindex $dev(MP,c) $k] }
foreach k $dN { lappend xd [lindex $dev(MN,c) $k] }
set xo0 [expr {[tcl::mathfunc::min {*}$xd] - 0.16}]
set xo1 [expr {[tcl::mathfunc::max {*}$xd] + 0.16}]
rect m2 $xo0 [expr {$yN1 - $strap_n}] $xo1 [expr {$yP0 + $strap_p}]

# sources to m2 straps at the far ends of the fingers, which also take the body rings
strip_vias MP $sP [expr {$yP1 - $strap_p}] $yP1
strip_vias MN $sN $yN0 [expr {$yN0 + $strap_n}]
set xrP [expr {$xR - $tap/2}]
set xrN [expr {$xN - $tap/2}]
foreach x [list -$xrP $xrP] { ring_vias $x [expr {$yP1 - $strap_p}] $yP1 }
foreach x [list -$xrN $xrN] { ring_vias $x $yN0 [expr {$yN0 + $strap_n}] }
rect m2 -$xport [expr {$yP1 - $strap_p}] [expr {$xrP + 0.16}] $yP1
rect m2 [expr {-$xrN - 0.16}] $yN0 $xport [expr {$yN0 + $strap_n}]

# ports: vls leaves east, toward the VL switch's MSW beside MN
label_at gp m2 [expr {-$xport + 0.2}] $ygp
label_at gn m2 [expr {-$xport + 0.2}] $ygn
label_at vddh m2 [expr {-$xport + 0.2}] [expr {$yP1 - $strap_p/2}]
label_at vl m2 [expr {$xport - 0.2}] [expr {$yN0 + $strap_n/2}]
label_at out m2 0.0 [expr {($yN1 + $yP0)/2}]

# Flatten MP before writing: as a subcell its p+ implant spreads 0.125 um over the butted n-tap, which
# then reads back from the GDS as a p-tap in the n-well; flat, the implant stops at the tap.
select clear
select cell MP
flatten -doinplace
select clear

# write the cell and its GDS into the current folder
save $top
gds write $top.gds
