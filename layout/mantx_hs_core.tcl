# mantx_hs_core: drawn high-side core

# device sizes: total width, fingers, length (um)
# Resize here and in cells/mantx_hs_shift.spice or mantx_hs_drv.spice together. M1 and M3 keep an even
# finger count (sources at both ends of each device), M5 and M7 a single finger.
array set size {
    M1   {8    2 0.5}
    M3   {16   4 0.5}
    M5   {3    1 0.5}
    M7   {0.42 1 1}
    MD1n {2    1 0.5}
    MD1p {9    2 0.5}
    MD2n {16   4 0.5}
    MD2p {24   6 0.5}
}
# skew MIMs, w and l (um): Cq on q, Cqb on qb
array set mim {cq {3 3} cqb {5 5}}

set top mantx_hs_core

source [file join [file dirname [info script]] lib.tcl]

snap internal
load $top -force

# pull-downs M1/M2: one row in the VSS ring, a dummy at each end, sources shared on the axis
lassign $size(M1) w nf l
set nA [expr {2*$nf + 2}]
set fwA [expr {double($w)/$nf}]
set ringA0 0.0
set trackA [expr {$ringA0 + $tap + 0.45}]
set yA0 [expr {$trackA + 0.75}]
device M12 sky130_fd_pr__nfet_g5v0d10v5 $fwA $nA $l s 0.0 $yA0
set yA1 $dev(M12,y1)
set ringA1 [expr {$yA1 + $ndiff_ptap + $tap}]
set xA [expr {-$dev(M12,x0) + $ndiff_ptap + $tap}]
ring -$xA $ringA0 $xA $ringA1 mvpsd mvpsc
butt M12 w mvndiff mvpsd
butt M12 e mvndiff mvpsd

# sources to the ring, drains up to nl1 / nr1, gates down to a / ab
strips_to_ring M12 [concat 0 [seq 1 $nA 2] $nA] [expr {$ringA1 - $tap/2}]
set ynl [expr {$ringA1 + 0.5}]
foreach k [seq 2 $nf 2] { strip M12 $k $ynl; strip M12 [expr {$nA-$k}] $ynl }
tie M12 0 0
tie M12 [expr {$nA-1}] $nA
foreach k [seq 1 $nf] { stub M12 $k $trackA; stub M12 [expr {$nA-1-$k}] $trackA }
track $trackA [expr {-$xA-1.0}] [lindex $dev(M12,g) $nf]
track $trackA [expr {$xA+1.0}] [lindex $dev(M12,g) [expr {$nf+1}]]
label_at a m2 [expr {-$xA-0.8}] $trackA
label_at ab m2 [expr {$xA+0.8}] $trackA
mcon [expr {-$xA+$tap/2}] [expr {$ringA0+$tap/2}]
label_at vss m1 [expr {-$xA+$tap/2}] [expr {$ringA0+$tap/2}]

# protection PMOS M3/M4: each in an n-well of its own tied to its source (q / qb), dummy outside.
# The wells stay 2 um apart (nwell.8) and 4.5 um from the deep n-well (nwell.7).
lassign $size(M3) w nf l
set fwB [expr {double($w)/$nf}]
set nB [expr {$nf + 1}]
set wB [expr {$nB*($l+0.29) + 0.29}]
set xb 2.2         ;# inner diffusion edge of M3 and M4 from the axis
set ringB0 [expr {$ynl + 0.5}]
set yB0 [expr {$ringB0 + $tap + $ndiff_ptap}]
set yB1 [expr {$yB0 + $fwB}]
device M3 sky130_fd_pr__pfet_g5v0d10v5 $fwB $nB $l n [expr {-$xb - $wB/2}] $yB1
device M4 sky130_fd_pr__pfet_g5v0d10v5 $fwB $nB $l n [expr {$xb + $wB/2}] $yB1
set ringB1 [expr {$dev(M3,pad) + 0.115 + 0.3 + $tap}]
set xB0 [expr {$xb + $wB + $ndiff_ptap + $tap}]
set xB1 [expr {$xb - $ndiff_ptap - $tap}]
ring -$xB0 $ringB0 -$xB1 $ringB1 mvnsd mvnsc
ring $xB1 $ringB0 $xB0 $ringB1 mvnsd mvnsc
rect nwell [expr {-$xB0-$well_tap}] [expr {$ringB0-$well_tap}] [expr {-$xB1+$well_tap}] [expr {$ringB1+$well_tap}]
rect nwell [expr {$xB1-$well_tap}] [expr {$ringB0-$well_tap}] [expr {$xB0+$well_tap}] [expr {$ringB1+$well_tap}]

# sources to the well ring, drains down to nl1 / nr1, gates up to VFH
set ybr [expr {$ringB0 + $tap/2}]
strips_to_ring M3 [concat 0 [seq 1 $nB 2]] $ybr
strips_to_ring M4 [concat $nB [seq 0 [expr {$nB-1}] 2]] $ybr
foreach k [seq 2 $nB 2] { strip M3 $k $ynl; strip M4 [expr {$nB-$k}] $ynl }
track $ynl [lindex $dev(M3,c) 2] [lindex $dev(M12,c) 2]
track $ynl [lindex $dev(M4,c) [expr {$nB-2}]] [lindex $dev(M12,c) [expr {$nA-2}]]
tie M3 0 0
tie M4 [expr {$nB-1}] $nB
set yvfh [expr {$ringB1 + 0.5}]
foreach k [seq 1 $nf] { stub M3 $k $yvfh; stub M4 [expr {$nB-1-$k}] $yvfh }
track $yvfh [lindex $dev(M3,g) 1] [lindex $dev(M4,g) end-1]
label_at vfh m2 -0.8 $yvfh
label_at nl1 m2 [lindex $dev(M12,c) 2] $ynl 0
label_at nr1 m2 [lindex $dev(M12,c) [expr {$nA-2}]] $ynl 0

# q / qb leave the well rings at their inner top corners
set xq [expr {$xB1 + $tap/2}]
set ybt [expr {$ringB1 - $tap/2}]
foreach x [list -$xq $xq] { mcon $x $ybt; via1 $x $ybt; via2 $x $ybt }

# skew MIMs beside the q / qb spines, Cq mirrored so that both bottom-plate straps face outward.
# A MIM keeps 1.34 um from metal3 of another net (capm.11), so each sits that far from its spine.
foreach name {cq cqb} {
    lassign $mim($name) mw ml
    load ${top}_$name -force
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $mw l $ml]]
    save ${top}_$name
}
load $top
set mim0 [expr {$yvfh + 0.6}]
foreach name {cq cqb} {
    lassign $mim($name) mw ml
    set mhalf($name) [expr {$mw/2.0 + 0.93}]
    set xmim($name) [expr {$xq + 1.45 + $mhalf($name)}]
    set mtop($name) [expr {$mim0 + $ml + 0.4}]
    set ymim($name) [expr {($mim0 + $mtop($name))/2.0}]
}
set mim1 [expr {max($mtop(cq), $mtop(cqb))}]
box values 0 0 0 0
getcell ${top}_cq h child 0 0 parent [um -$xmim(cq)] [um $ymim(cq)]
getcell ${top}_cqb child 0 0 parent [um $xmim(cqb)] [um $ymim(cqb)]

# deep n-well at VDDH: the isolated p-well at VFH (row C) under the VDDH n-well (row D)
set dnw0 [expr {max($ringB1 + $well_tap + 4.5, $mim1 + 0.8)}]
set ringC0 [expr {$dnw0 + 1.16}]
foreach k {1 2 3} { set tC$k [expr {$ringC0 + $tap + 0.45 + ($k-1)*$pitch}] }

set yC1 [expr {$tC3 + 0.5 + max([fw M7], [fw MD1n], [fw MD2n])}]
foreach k {1 2 3} { set pC$k [expr {$yC1 + 0.75 + ($k-1)*$pitch}] }
set ringC1 [expr {$pC3 + 0.45 + $tap}]
set yM0 [expr {$ringC1 + $ptap_ntap}]
set yM1 [expr {$yM0 + $tap}]
foreach k {3 2 1} { set pD$k [expr {$yM1 + 0.45 + (3-$k)*$pitch}] }
set yD0 [expr {$pD1 + 0.75}]
set yD1 [expr {$yD0 + max([fw M5], [fw MD1p], [fw MD2p])}]
foreach k {1 2 3} { set sD$k [expr {$yD1 + 0.5 + ($k-1)*$pitch}] }
set yT1 [expr {$sD3 + 0.45 + $tap}]

# latch: M7/M8 and M5/M6 mirrored about the axis, drains inward, a rail-tied dummy outside each
set xc 0.8         ;# inner diffusion edge of the latch devices from the axis
lassign $size(M7) w7 n7 l7
lassign $size(M5) w5 n5 l5
set s7 [span [expr {$n7+1}] $l7]
set s5 [span [expr {$n5+1}] $l5]
device M7 sky130_fd_pr__nfet_g5v0d10v5 [fw M7] [expr {$n7+1}] $l7 n [expr {-$xc-$s7/2}] $yC1
device M8 sky130_fd_pr__nfet_g5v0d10v5 [fw M7] [expr {$n7+1}] $l7 n [expr {$xc+$s7/2}] $yC1
device M5 sky130_fd_pr__pfet_g5v0d10v5 [fw M5] [expr {$n5+1}] $l5 s [expr {-$xc-$s5/2}] $yD0
device M6 sky130_fd_pr__pfet_g5v0d10v5 [fw M5] [expr {$n5+1}] $l5 s [expr {$xc+$s5/2}] $yD0

# pre-driver: stage 1 and stage 2 columns to the right, n1 and gp spines beside them
set xr [expr {$xc + max($s7, $s5)}]
foreach name {MD1n MD1p MD2n MD2p} { lassign $size($name) w nf l; set sp($name) [span $nf $l] }
set w1 [expr {max($sp(MD1n), $sp(MD1p))}]
set w2 [expr {max($sp(MD2n), $sp(MD2p))}]
set x1 [expr {$xr + 1.6 + $w1/2}]
set xn1 [expr {$xr + 1.6 + $w1 + 0.8}]
set x2 [expr {$xr + 1.6 + $w1 + 1.6 + $w2/2}]
set xgp [expr {$x2 + $w2/2 + 0.8}]
foreach {name type x y side} [list MD1n nfet $x1 $yC1 n  MD2n nfet $x2 $yC1 n  MD1p pfet $x1 $yD0 s  MD2p pfet $x2 $yD0 s] {
    lassign $size($name) w nf l
    device $name sky130_fd_pr__${type}_g5v0d10v5 [fw $name] $nf $l $side $x $y
}

# p-well ring (VFH), n-tap ring and middle bar (VDDH), wells
set xC0 [expr {$dev(M7,x0) - $ndiff_ptap - $tap}]
set xC1 [expr {$x2 + $w2/2 + $ndiff_ptap + $tap}]
ring $xC0 $ringC0 $xC1 $ringC1 mvpsd mvpsc
set xdl [expr {$xC0 - 1.16}]
set xdr [expr {$xC1 + 1.16}]
set dnw1 [expr {$yT1 + 0.2}]
ring [expr {$xdl-0.07}] [expr {$dnw0-0.07}] [expr {$xdr+0.07}] $yT1 mvnsd mvnsc
ring [expr {$xdl-0.07}] [expr {$dnw0-0.07}] [expr {$xdr+0.07}] $yM1 mvnsd mvnsc
rect dnwell $xdl $dnw0 $xdr $dnw1
rect nwell [expr {$xdl-0.4}] [expr {$dnw0-0.4}] [expr {$xdr+0.4}] [expr {$dnw1+0.4}]
box values [um [expr {$xdl+1.03}]] [um [expr {$dnw0+1.03}]] [um [expr {$xdr-1.03}]] [um [expr {$ringC1+0.13}]]
erase nwell

# one latch row and its two pre-driver stages: sources to the ring at yr, drains to the tracks d1 (latch),
# d2 and d3 (stages), gates to g1 (qb), g2 (q) and g3 (n1)
proc latch_row {left right stage1 stage2 yr d1 d2 d3 g1 g2 g3} {
    global dev size xq xn1 xgp
    strips_to_ring $left {0 1} $yr
    strips_to_ring $right {1 2} $yr
    strip $left 2 $d1
    strip $right 0 $d1
    tie $left 0 0
    tie $right 1 2
    stub $left 1 $g1
    stub $right 0 $g2
    foreach {stage d g} [list $stage1 $d2 $g2 $stage2 $d3 $g3] {
        lassign $size($stage) w nf l
        strips_to_ring $stage [seq 0 $nf 2] $yr
        foreach k [seq 1 $nf 2] { strip $stage $k $d }
        foreach k [seq 0 [expr {$nf-1}]] { stub $stage $k $g }
    }
    track $d1 -$xq [lindex $dev($left,c) 2]
    track $d1 $xq [lindex $dev($right,c) 0]
    track $d2 [lindex $dev($stage1,c) 1] $xn1
    track $d3 [lindex $dev($stage2,c) 1] $xgp
    track $g1 [lindex $dev($left,g) 1] $xq
    track $g2 -$xq [lindex $dev($stage1,g) end]
    track $g3 $xn1 [lindex $dev($stage2,g) end]
}

# row C to the VFH ring, row D to the VDDH ring, mirrored in y
set yCr [expr {$ringC0 + $tap/2}]
set yDr [expr {$yT1 - $tap/2}]
latch_row M7 M8 MD1n MD2n $yCr $tC1 $tC2 $tC3 $pC1 $pC2 $pC3
latch_row M5 M6 MD1p MD2p $yDr $sD1 $sD2 $sD3 $pD1 $pD2 $pD3

# spines: q and qb from the M3/M4 well rings to the latch, n1 and gp within the pre-driver
spine -$xq $ybt $sD1
spine $xq $ybt $sD1
foreach y [list $tC1 $pC2 $pD2 $sD1] { via2 -$xq $y }
foreach y [list $tC1 $pC1 $pD1 $sD1] { via2 $xq $y }
spine $xn1 $tC2 $sD2
foreach y [list $tC2 $pC3 $pD3 $sD2] { via2 $xn1 $y }
spine $xgp $tC3 $sD3
foreach y [list $tC3 $sD3] { via2 $xgp $y }

# VFH from the M3/M4 gate track to the p-well ring
spine 0 $yvfh $yCr
via2 0 $yvfh
mcon 0 $yCr; via1 0 $yCr; via2 0 $yCr

# MIM plates: tops to q / qb on metal4, Cq bottom up to the VDDH ring, Cqb bottom down to VFH
foreach {name sgn} {cq -1 cqb 1} {
    set xs [expr {$sgn*$xq}]
    via3 $xs $ymim($name)
    rect m4 $xs [expr {$ymim($name)-0.5}] [expr {$sgn*($xmim($name)-$mhalf($name)+1.0)}] [expr {$ymim($name)+0.5}]
}
set xtab [expr {max(-$xmim(cq), $xdl + 0.6)}]
set ydr [expr {$dnw0 + 0.135}]
rect m3 [expr {$xtab-0.3}] [expr {$mtop(cq)-0.5}] [expr {$xtab+0.3}] $ydr
mcon $xtab $ydr; via1 $xtab $ydr; via2 $xtab $ydr
set xtab [expr {$xmim(cqb) - $mhalf(cqb) + 1.0}]
rect m3 [expr {$xtab-0.3}] $yvfh [expr {$xtab+0.3}] [expr {$mim0+0.5}]
via2 $xtab $yvfh

# ports, and probes for the benches
mcon [expr {$xdl+0.135}] $yDr
label_at vddh m1 [expr {$xdl+0.135}] $yDr
label_at gp m3 $xgp [expr {($tC3+$sD3)/2}]
label_at q m3 -$xq [expr {($ybt+$mim0)/2}] 0
label_at qb m3 $xq [expr {($ybt+$mim0)/2}] 0
label_at n1 m3 $xn1 [expr {($tC2+$sD2)/2}] 0

# write the cell and its GDS into the current folder
save $top
gds write $top.gds
