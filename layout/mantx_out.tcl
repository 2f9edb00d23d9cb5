# mantx_out: drawn output stage

# device sizes: total width, fingers, length (um); resize here and in cells/mantx_out.spice together.
# Both keep an even finger count, so that sources sit at both ends, butted against their body taps.
array set size {
    MP {150 10 0.5}
    MN {60  6  0.5}
}

# MN's deep n-well is tied to VDDH, a port of this block. mantx_vlsw closes only once VFH is above VL,
# so with the switch closed vls (VL) is always well below VDDH. Only while the switch is open and vls
# floats can VDDH lie below it (VDDH missing, vls charged by the open switch's leakage), and the p-well
# to deep n-well junction then passes no more than that leakage.

# Wire drops at 25 mA peak (28 mA at ff), from the port to the farthest finger. Sheet resistance
# 0.125 ohm/sq on m1 and m2, 0.047 on m3; via1 4.5 ohm and via2 3.4 ohm a cut. Every contact strip is
# m1 and m2 0.45 um wide in parallel (0.14 ohm/um), so a strip drops at most 2 mV beyond its strap.
#   out   m3 plate 6.8 um wide, half its 8.2 um length: 1 mV; 11 via2 a MP drain strip at 5 mA: 2 mV;
#         7 via2 a MN drain strip at 8.3 mA: 4 mV; at most 7 mV
#   vddh  m3 strap 7 x 10.3 um fed from the west: 1 mV; via2 2 mV; strips 2 mV: 5 mV
#   vls   m3 strap 4.5 x 9.2 um fed from the east: 1 mV; via2 4 mV; strips 2 mV: 7 mV
# The diffusion contacts under the strips (185 ohm a cut on n+, 585 on p+, as the kit's extraction
# counts them) add about 55 mV on MN's and 65 mV on MP's at 25 mA whatever the wiring; they scale
# with the device width, not with the fingers. Mean current 0.13 mA against 0.65 mA/um (m1, m2) and
# 1.5 mA/um (m3): a strip carries at most a third of it, 0.05 mA/um.
set strap_p 7.0     ;# MP's drain and source straps, each from its end of the fingers
set strap_n 4.5     ;# MN's
set via_pitch 0.6

set top mantx_out

source [file join [file dirname [info script]] lib.tcl]

snap internal
load $top -force

# double every contact strip of a device: m1 widened and m2 over it, joined by via1 along its length
proc finger_metal {name} {
    global dev via_pitch
    foreach x $dev($name,c) {
        rect m1 [expr {$x-0.225}] $dev($name,y0) [expr {$x+0.225}] $dev($name,y1)
        rect m2 [expr {$x-0.225}] $dev($name,y0) [expr {$x+0.225}] $dev($name,y1)
        for {set y [expr {$dev($name,y0) + 0.16}]} {$y <= $dev($name,y1) - 0.16 + 1e-6} {set y [expr {$y + $via_pitch}]} {
            via1 $x $y
        }
    }
}

# contact strips ks of a device get a column of via2 up to a m3 strap from y0 to y1
proc strip_via2 {name ks y0 y1} {
    global dev via_pitch
    foreach k $ks {
        set x [lindex $dev($name,c) $k]
        for {set y [expr {$y0 + 0.25}]} {$y <= $y1 - 0.25 + 1e-6} {set y [expr {$y + $via_pitch}]} { via2 $x $y }
    }
}

# stack a tap ring's li up to m3 along one side, at x, from y0 to y1
proc ring_stack {x y0 y1} {
    global via_pitch
    for {set y [expr {$y0 + 0.25}]} {$y <= $y1 - 0.25 + 1e-6} {set y [expr {$y + $via_pitch}]} {
        mcon $x $y; via1 $x $y; via2 $x $y
    }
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

# Paint MP's butted taps inside its own cell: drawn in the parent, the p+ implant of the cell spreads
# 0.125 um over them and they read back from the GDS as p-taps in the n-well.
select clear
select cell MP
edit
butt_to_ring MP w mvpdiff mvnsd [expr {-$xR + $tap}]
if {$nP % 2 == 0} { butt_to_ring MP e mvpdiff mvnsd [expr {$xR - $tap}] }
select clear
load $top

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

# every strip doubled on m1 and m2 over its whole length; m3 straps take the drains and sources
finger_metal MP
finger_metal MN
set dP [seq 1 $nP 2]
set dN [seq 1 $nN 2]
set sP [seq 0 $nP 2]
set sN [seq 0 $nN 2]

# drains split: every other strip up to one m3 plate over both devices (out)
strip_via2 MP $dP $yP0 [expr {$yP0 + $strap_p}]
strip_via2 MN $dN [expr {$yN1 - $strap_n}] $yN1
set xd {}
foreach k $dP { lappend xd [lindex $dev(MP,c) $k] }
foreach k $dN { lappend xd [lindex $dev(MN,c) $k] }
set xo0 [expr {[tcl::mathfunc::min {*}$xd] - 0.25}]
set xo1 [expr {[tcl::mathfunc::max {*}$xd] + 0.25}]
rect m3 $xo0 [expr {$yN1 - $strap_n}] $xo1 [expr {$yP0 + $strap_p}]

# sources to m3 straps at the far ends of the fingers, which also take the body rings
strip_via2 MP $sP [expr {$yP1 - $strap_p}] $yP1
strip_via2 MN $sN $yN0 [expr {$yN0 + $strap_n}]
set xrP [expr {$xR - $tap/2}]
set xrN [expr {$xN - $tap/2}]
foreach x [list -$xrP $xrP] { ring_stack $x [expr {$yP1 - $strap_p}] $yP1 }
foreach x [list -$xrN $xrN] { ring_stack $x $yN0 [expr {$yN0 + $strap_n}] }
rect m3 -$xport [expr {$yP1 - $strap_p}] [expr {$xrP + 0.25}] $yP1
rect m3 [expr {-$xrN - 0.25}] $yN0 $xport [expr {$yN0 + $strap_n}]

# ports: vls leaves east, toward the VL switch's MSW beside MN
label_at gp m2 [expr {-$xport + 0.2}] $ygp
label_at gn m2 [expr {-$xport + 0.2}] $ygn
label_at vddh m3 [expr {-$xport + 0.3}] [expr {$yP1 - $strap_p/2}]
label_at vl m3 [expr {$xport - 0.3}] [expr {$yN0 + $strap_n/2}]
label_at out m3 0.0 [expr {($yN1 + $yP0)/2}]

# write the cell and its GDS into the current folder
save $top
gds write $top.gds
