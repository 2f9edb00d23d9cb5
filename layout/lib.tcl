# Layout routines shared by the block scripts

# spacings (um)
set tap 0.41        ;# tap ring width: contact 0.17 with 0.12 of tap around it
set pitch 0.6       ;# metal2 track pitch
set ndiff_ptap 0.4  ;# diffusion to tap ring (diff/tap.15b 0.37)
set well_tap 0.33   ;# n-well around an MV n-tap or p-diffusion (diff/tap.17, 19)
set ptap_ntap 0.8   ;# p-tap to n-tap or to p-diffusion in an n-well (diff/tap.20 0.76)

proc um {v} { return [format %.3fum $v] }

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] \
        [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }

# via stacks, centred at x y
proc via1 {x y} { square m1 $x $y 0.16; square via1 $x $y 0.13; square m2 $x $y 0.16 }
proc via2 {x y} { square m2 $x $y 0.19; square via2 $x $y 0.14; square m3 $x $y 0.25 }
proc via3 {x y} { square m3 $x $y 0.25; square via3 $x $y 0.16; square m4 $x $y 0.25 }
proc mcon {x y} { square li $x $y 0.145; square mcon $x $y 0.085; square m1 $x $y 0.15 }

# metal2 track of one net at height y
proc track {y x0 x1} { rect m2 [expr {min($x0,$x1)-0.16}] [expr {$y-0.16}] [expr {max($x0,$x1)+0.16}] [expr {$y+0.16}] }

# metal3 spine of one net at x
proc spine {x y0 y1} { rect m3 [expr {$x-0.25}] [expr {min($y0,$y1)-0.25}] [expr {$x+0.25}] [expr {max($y0,$y1)+0.25}] }

# tap ring: outer box, tap type and its contact
proc ring {x0 y0 x1 y1 diff cont} {
    global tap
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0+$tap}]  $x0 [expr {$y1-$tap}] $x1 $y1 \
                            $x0 $y0 [expr {$x0+$tap}] $y1  [expr {$x1-$tap}] $y0 $x1 $y1] {
        rect $diff $a $b $c $d
        rect li $a $b $c $d
    }
    set e 0.12
    foreach {a b c d} [list [expr {$x0+$e}] [expr {$y0+$e}] [expr {$x1-$e}] [expr {$y0+$tap-$e}] \
                            [expr {$x0+$e}] [expr {$y1-$tap+$e}] [expr {$x1-$e}] [expr {$y1-$e}] \
                            [expr {$x0+$e}] [expr {$y0+$e}] [expr {$x0+$tap-$e}] [expr {$y1-$e}] \
                            [expr {$x1-$tap+$e}] [expr {$y0+$e}] [expr {$x1-$e}] [expr {$y1-$e}]] {
        rect $cont $a $b $c $d
    }
}

# place a generated transistor as a subcell: gate pads on side n or s, pad-side diffusion edge at yedge,
# gates centred on x; keeps its contact and gate x, diffusion span and pad height in dev()
proc device {name type w nf l side x yedge} {
    global top dev
    set cell ${top}_[string tolower $name]
    load $cell -force
    box values 0 0 0 0
    set params [dict merge [sky130::${type}_defaults] \
        [list w $w l $l nf $nf guard 0 topc [expr {$side eq "n"}] botc [expr {$side eq "s"}]]]
    sky130::${type}_draw $params
    set units0 [units]
    units microns
    box values -100um -100um 100um 100um
    select area [expr {[string match *nfet* $type] ? "mvnfet" : "mvpfet"}]
    lassign [select bbox] gx0 gy0 gx1 gy1
    box values -100um -100um 100um 100um
    select area pc
    lassign [select bbox] px0 py0 px1 py1
    select clear
    units {*}$units0
    save $cell
    load $top
    set dx [expr {$x - ($gx0+$gx1)/2.0}]
    set dy [expr {$side eq "n" ? $yedge-$gy1 : $yedge-$gy0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $dx] [um $dy]
    set p [expr {$l + 0.29}]
    set g0 [expr {$gx0 + $l/2.0 + $dx}]
    set dev($name,c) {}
    set dev($name,g) {}
    for {set k 0} {$k <= $nf} {incr k} { lappend dev($name,c) [expr {$g0 - $p/2.0 + $k*$p}] }
    for {set k 0} {$k < $nf} {incr k} { lappend dev($name,g) [expr {$g0 + $k*$p}] }
    set dev($name,y0) [expr {$gy0+$dy}]
    set dev($name,y1) [expr {$gy1+$dy}]
    set dev($name,pad) [expr {($py0+$py1)/2.0 + $dy}]
    set dev($name,l) $l
    set dev($name,x0) [expr {$g0 - $p/2.0 - 0.145}]
    set dev($name,x1) [expr {[lindex $dev($name,c) end] + 0.145}]
}

# stretch contact strip k to y, with a via1 there unless asked not to
proc strip {name k y {via 1}} {
    global dev
    set x [lindex $dev($name,c) $k]
    set ym [expr {($dev($name,y0)+$dev($name,y1))/2.0}]
    rect m1 [expr {$x-0.115}] $ym [expr {$x+0.115}] $y
    if {$via} { via1 $x $y }
}

# stretch gate pad k to y, with a via1 there
proc stub {name k y} {
    global dev
    set x [lindex $dev($name,g) $k]
    rect m1 [expr {$x-0.16}] $dev($name,pad) [expr {$x+0.16}] $y
    via1 $x $y
}

# tie dummy gate k to contact j of the same device, at pad height
proc tie {name k j} {
    global dev
    set xc [lindex $dev($name,c) $j]
    set xg [lindex $dev($name,g) $k]
    set h [expr {$dev($name,l)/2.0 - 0.02}]
    set yp $dev($name,pad)
    set yd [expr {$yp > $dev($name,y1) ? $dev($name,y1) : $dev($name,y0)}]
    rect m1 [expr {$xc-0.115}] $yd [expr {$xc+0.115}] [expr {$yp+($yp>$yd ? 0.115 : -0.115)}]
    rect m1 $xc [expr {$yp-0.115}] [expr {$xg+($xg>$xc ? $h : -$h)}] [expr {$yp+0.115}]
}

# land contact strips ks on a tap ring at y
proc strips_to_ring {name ks y} {
    foreach k $ks { strip $name $k $y 0; mcon [lindex $::dev($name,c) $k] $y }
}

# butt the ring's tap against a device's end diffusion (w or e), along its whole width; the diffusion
# grows by 0.01 um so that the tap keeps 0.3 um from the gate (poly.6)
proc butt {name end diff tap} {
    global dev ndiff_ptap
    set s [expr {$end eq "w" ? -1 : 1}]
    set x [expr {$end eq "w" ? $dev($name,x0) : $dev($name,x1)}]
    rect $diff $x $dev($name,y0) [expr {$x + $s*0.01}] $dev($name,y1)
    rect $tap [expr {$x + $s*0.01}] $dev($name,y0) [expr {$x + $s*$ndiff_ptap}] $dev($name,y1)
}

proc label_at {text layer x y {port 1}} {
    box values [um [expr {$x-0.05}]] [um [expr {$y-0.05}]] [um [expr {$x+0.05}]] [um [expr {$y+0.05}]]
    label $text c $layer
    if {$port} { port make }
}

proc seq {a b {step 1}} { set r {}; for {set i $a} {$i <= $b} {incr i $step} { lappend r $i }; return $r }

# finger width and diffusion span of a device
proc fw {name} { global size; lassign $size($name) w nf; return [expr {double($w)/$nf}] }
proc span {nf l} { return [expr {$nf*($l+0.29) + 0.29}] }

# one latch row and its pre-driver stages: sources to the ring at yr; drains to the tracks in d (the latch's
# first, then one a stage), gates to the tracks in g (qb, q, then each stage's input); spines lists each
# stage's output spine, xq the q and qb spines
proc latch_row {left right stages yr d g xq spines} {
    global dev size
    strips_to_ring $left {0 1} $yr
    strips_to_ring $right {1 2} $yr
    strip $left 2 [lindex $d 0]
    strip $right 0 [lindex $d 0]
    tie $left 0 0
    tie $right 1 2
    stub $left 1 [lindex $g 0]
    stub $right 0 [lindex $g 1]
    set k 0
    foreach stage $stages {
        incr k
        lassign $size($stage) w nf l
        strips_to_ring $stage [seq 0 $nf 2] $yr
        foreach j [seq 1 $nf 2] { strip $stage $j [lindex $d $k] }
        foreach j [seq 0 [expr {$nf-1}]] { stub $stage $j [lindex $g $k] }
    }
    track [lindex $d 0] -$xq [lindex $dev($left,c) 2]
    track [lindex $d 0] $xq [lindex $dev($right,c) 0]
    set k 0
    foreach stage $stages {
        incr k
        track [lindex $d $k] [lindex $dev($stage,c) 1] [lindex $spines [expr {$k-1}]]
    }
    track [lindex $g 0] [lindex $dev($left,g) 1] $xq
    set k 0
    foreach stage $stages {
        incr k
        set from [expr {$k == 1 ? -$xq : [lindex $spines [expr {$k-2}]]}]
        track [lindex $g $k] $from [lindex $dev($stage,g) end]
    }
}

# the floating shifter core: pull-downs M1/M2 in a VSS ring, protection PMOS M3/M4 in wells of their own
# tied to q / qb, and the deep n-well at rail high holding the latch (M5 to M8) and the pre-driver stages
# (MDkn in the p-well at rail low, MDkp in the n-well at high) into out. Sizes come from size(); skew MIMs
# from mim(cq) and mim(cqb). With a hold port, the pull-down MH (one finger of M1's width, gate hold,
# size(MH)) takes the east dummy's place on nr1, its gate on a track of its own below a / ab.
proc shifter_core {high low out stages {hold ""}} {
    global top size mim dev tap pitch ndiff_ptap well_tap ptap_ntap
    set n [llength $stages]

    # pull-downs M1/M2: one row in the VSS ring, a dummy at each end, sources shared on the axis
    lassign $size(M1) w nf l
    set nA [expr {2*$nf + 2}]
    set fwA [expr {double($w)/$nf}]
    if {$hold ne ""} {
        lassign $size(MH) wh nh lh
        if {$wh != $fwA || $nh != 1 || $lh != $l} { error "MH must be one finger of M1's width and length" }
    }
    set ringA0 0.0
    set trackA [expr {$ringA0 + $tap + 0.45}]
    set yA0 [expr {$trackA + 0.75}]
    device M12 sky130_fd_pr__nfet_g5v0d10v5 $fwA $nA $l s 0.0 $yA0
    set yA1 $dev(M12,y1)
    set ringA1 [expr {$yA1 + $ndiff_ptap + $tap}]
    set xA [expr {-$dev(M12,x0) + $ndiff_ptap + $tap}]
    ring -$xA $ringA0 $xA $ringA1 mvpsd mvpsc
    butt M12 w mvndiff mvpsd
    if {$hold eq ""} { butt M12 e mvndiff mvpsd }

    # sources to the ring, drains up to nl1 / nr1, gates down to a / ab
    set sources [concat 0 [seq 1 $nA 2]]
    if {$hold eq ""} { lappend sources $nA }
    strips_to_ring M12 $sources [expr {$ringA1 - $tap/2}]
    set ynl [expr {$ringA1 + 0.5}]
    foreach k [seq 2 $nf 2] { strip M12 $k $ynl; strip M12 [expr {$nA-$k}] $ynl }
    tie M12 0 0
    if {$hold eq ""} { tie M12 [expr {$nA-1}] $nA }
    foreach k [seq 1 $nf] { stub M12 $k $trackA; stub M12 [expr {$nA-1-$k}] $trackA }
    track $trackA [expr {-$xA-1.0}] [lindex $dev(M12,g) $nf]
    track $trackA [expr {$xA+1.0}] [lindex $dev(M12,g) [expr {$nf+1}]]
    label_at a m2 [expr {-$xA-0.8}] $trackA
    label_at ab m2 [expr {$xA+0.8}] $trackA
    mcon [expr {-$xA+$tap/2}] [expr {$ringA0+$tap/2}]
    label_at vss m1 [expr {-$xA+$tap/2}] [expr {$ringA0+$tap/2}]

    # MH: drain up to nr1 beside M2's, gate down past the ab track to its own over the ring
    if {$hold ne ""} {
        set trackH [expr {$trackA - $pitch}]
        strip M12 $nA $ynl
        track $ynl [lindex $dev(M12,c) [expr {$nA-2}]] [lindex $dev(M12,c) $nA]
        stub M12 [expr {$nA-1}] $trackH
        track $trackH [expr {$xA+1.0}] [lindex $dev(M12,g) [expr {$nA-1}]]
        label_at $hold m2 [expr {$xA+0.8}] $trackH
    }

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

    # sources to the well ring, drains down to nl1 / nr1, gates up to rail low
    set ybr [expr {$ringB0 + $tap/2}]
    strips_to_ring M3 [concat 0 [seq 1 $nB 2]] $ybr
    strips_to_ring M4 [concat $nB [seq 0 [expr {$nB-1}] 2]] $ybr
    foreach k [seq 2 $nB 2] { strip M3 $k $ynl; strip M4 [expr {$nB-$k}] $ynl }
    track $ynl [lindex $dev(M3,c) 2] [lindex $dev(M12,c) 2]
    track $ynl [lindex $dev(M4,c) [expr {$nB-2}]] [lindex $dev(M12,c) [expr {$nA-2}]]
    tie M3 0 0
    tie M4 [expr {$nB-1}] $nB
    set ylow [expr {$ringB1 + 0.5}]
    foreach k [seq 1 $nf] { stub M3 $k $ylow; stub M4 [expr {$nB-1-$k}] $ylow }
    track $ylow [lindex $dev(M3,g) 1] [lindex $dev(M4,g) end-1]
    label_at $low m2 -0.8 $ylow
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
    set mim0 [expr {$ylow + 0.6}]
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

    # deep n-well at rail high: the isolated p-well at rail low (row C) under the n-well at high (row D),
    # with one drain and one gate track a stage beside the latch's
    set dnw0 [expr {max($ringB1 + $well_tap + 4.5, $mim1 + 0.8)}]
    set ringC0 [expr {$dnw0 + 1.16}]
    set nt [expr {$n + 1}]
    foreach k [seq 1 $nt] { set tC($k) [expr {$ringC0 + $tap + 0.45 + ($k-1)*$pitch}] }

    set wn [list [fw M7]]
    set wp [list [fw M5]]
    foreach stage $stages { lappend wn [fw ${stage}n]; lappend wp [fw ${stage}p] }
    set yC1 [expr {$tC($nt) + 0.5 + [tcl::mathfunc::max {*}$wn]}]
    foreach k [seq 1 $nt] { set pC($k) [expr {$yC1 + 0.75 + ($k-1)*$pitch}] }
    set ringC1 [expr {$pC($nt) + 0.45 + $tap}]
    set yM0 [expr {$ringC1 + $ptap_ntap}]
    set yM1 [expr {$yM0 + $tap}]
    foreach k [lreverse [seq 1 $nt]] { set pD($k) [expr {$yM1 + 0.45 + ($nt-$k)*$pitch}] }
    set yD0 [expr {$pD(1) + 0.75}]
    set yD1 [expr {$yD0 + [tcl::mathfunc::max {*}$wp]}]
    foreach k [seq 1 $nt] { set sD($k) [expr {$yD1 + 0.5 + ($k-1)*$pitch}] }
    set yT1 [expr {$sD($nt) + 0.45 + $tap}]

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

    # pre-driver: a column a stage to the right, each stage's output spine beside it
    set edge [expr {$xc + max($s7, $s5)}]
    set spines {}
    set k 0
    foreach stage $stages {
        incr k
        foreach name [list ${stage}n ${stage}p] { lassign $size($name) w nf l; set sp($name) [span $nf $l] }
        set ws [expr {max($sp(${stage}n), $sp(${stage}p))}]
        set xs($stage) [expr {$edge + 1.6 + $ws/2}]
        set edge [expr {$edge + 1.6 + $ws}]
        lappend spines [expr {$k < $n ? $edge + 0.8 : $xs($stage) + $ws/2 + 0.8}]
    }
    set last [lindex $stages end]
    set xlast [expr {$xs($last) + $ws/2}]
    set xout [lindex $spines end]
    foreach type {nfet pfet} y [list $yC1 $yD0] side {n s} {
        foreach stage $stages {
            set name $stage[string index $type 0]
            lassign $size($name) w nf l
            device $name sky130_fd_pr__${type}_g5v0d10v5 [fw $name] $nf $l $side $xs($stage) $y
        }
    }

    # p-well ring (low), n-tap ring and middle bar (high), wells
    set xC0 [expr {$dev(M7,x0) - $ndiff_ptap - $tap}]
    set xC1 [expr {$xlast + $ndiff_ptap + $tap}]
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

    # row C to the ring at low, row D to the ring at high, mirrored in y
    set yCr [expr {$ringC0 + $tap/2}]
    set yDr [expr {$yT1 - $tap/2}]
    set tCs {}; set pCs {}; set pDs {}; set sDs {}
    foreach k [seq 1 $nt] { lappend tCs $tC($k); lappend pCs $pC($k); lappend pDs $pD($k); lappend sDs $sD($k) }
    set nstages {}; set pstages {}
    foreach stage $stages { lappend nstages ${stage}n; lappend pstages ${stage}p }
    latch_row M7 M8 $nstages $yCr $tCs $pCs $xq $spines
    latch_row M5 M6 $pstages $yDr $sDs $pDs $xq $spines

    # spines: q and qb from the M3/M4 well rings to the latch, each stage's output within the pre-driver
    spine -$xq $ybt $sD(1)
    spine $xq $ybt $sD(1)
    foreach y [list $tC(1) $pC(2) $pD(2) $sD(1)] { via2 -$xq $y }
    foreach y [list $tC(1) $pC(1) $pD(1) $sD(1)] { via2 $xq $y }
    foreach x $spines k [seq 2 $nt] {
        spine $x $tC($k) $sD($k)
        set ys [list $tC($k) $sD($k)]
        if {$k < $nt} { set ys [list $tC($k) $pC([expr {$k+1}]) $pD([expr {$k+1}]) $sD($k)] }
        foreach y $ys { via2 $x $y }
    }

    # rail low from the M3/M4 gate track to the p-well ring
    spine 0 $ylow $yCr
    via2 0 $ylow
    mcon 0 $yCr; via1 0 $yCr; via2 0 $yCr

    # MIM plates: tops to q / qb on metal4, Cq bottom up to the ring at high, Cqb bottom down to low
    foreach {name sgn} {cq -1 cqb 1} {
        set xm [expr {$sgn*$xq}]
        via3 $xm $ymim($name)
        rect m4 $xm [expr {$ymim($name)-0.5}] [expr {$sgn*($xmim($name)-$mhalf($name)+1.0)}] [expr {$ymim($name)+0.5}]
    }
    set xtab [expr {max(-$xmim(cq), $xdl + 0.6)}]
    set ydr [expr {$dnw0 + 0.135}]
    rect m3 [expr {$xtab-0.3}] [expr {$mtop(cq)-0.5}] [expr {$xtab+0.3}] $ydr
    mcon $xtab $ydr; via1 $xtab $ydr; via2 $xtab $ydr
    set xtab [expr {$xmim(cqb) - $mhalf(cqb) + 1.0}]
    rect m3 [expr {$xtab-0.3}] $ylow [expr {$xtab+0.3}] [expr {$mim0+0.5}]
    via2 $xtab $ylow

    # ports, and probes for the benches
    mcon [expr {$xdl+0.135}] $yDr
    label_at $high m1 [expr {$xdl+0.135}] $yDr
    label_at $out m3 $xout [expr {($tC($nt)+$sD($nt))/2}]
    label_at q m3 -$xq [expr {($ybt+$mim0)/2}] 0
    label_at qb m3 $xq [expr {($ybt+$mim0)/2}] 0
    foreach x [lrange $spines 0 end-1] k [seq 2 $n] {
        label_at n[expr {$k-1}] m3 $x [expr {($tC($k)+$sD($k))/2}] 0
    }
}

# ------------------------------------------------------------------------------------------------
# Rows wired by net: each device's contacts and gates run to metal2 tracks of their nets, one track a
# net in each channel, and metal3 spines join a net's tracks across channels

# give each net of a channel its track, one pitch apart from y0 upward (dir 1) or downward (-1); a place
# named - stays empty, and a shield's place holds its name until shield draws it
proc channel {chan y0 dir nets} {
    global trk pitch
    set y $y0
    foreach n $nets {
        set trk($chan,$n) $y
        set y [expr {$y + $dir*$pitch}]
    }
    return [expr {$y - $dir*$pitch}]
}

# place a device with the nets of its contacts (nf + 1) and gates (nf); returns its far diffusion edge
proc part {name type fw nf l side xleft yedge cnets gnets} {
    global dev
    device $name sky130_fd_pr__${type}_g5v0d10v5 $fw $nf $l $side [expr {$xleft + [span $nf $l]/2.0}] $yedge
    set dev($name,cn) $cnets
    set dev($name,gn) $gnets
    return $dev($name,x1)
}

# place devices left to right, gap apart; each item is NAME FW NF L CNETS GNETS; returns the far edge
proc row {type side xleft yedge gap items} {
    set x $xleft
    foreach item $items {
        lassign $item name fw nf l cnets gnets
        set x [expr {[part $name $type $fw $nf $l $side $x $yedge $cnets $gnets] + $gap}]
    }
    return [expr {$x - $gap}]
}

# wire devices: contacts on the rail net land on the ring at yr, the others run to their tracks in
# channel cc; gates run to their tracks in channel gc
proc hook {names rail yr cc gc} {
    global dev trk reach
    foreach name $names {
        set k 0
        foreach n $dev($name,cn) {
            if {$n eq $rail} {
                strips_to_ring $name $k $yr
            } else {
                strip $name $k $trk($cc,$n)
                lappend reach($cc,$n) [lindex $dev($name,c) $k]
            }
            incr k
        }
        set k 0
        foreach n $dev($name,gn) {
            stub $name $k $trk($gc,$n)
            lappend reach($gc,$n) [lindex $dev($name,g) $k]
            incr k
        }
    }
}

# draw the tracks that devices reach, each out to the spine of its net, and the spines with their
# vias; spx(net) is a spine's x, spy(net) any more heights that it must reach
proc lay {} {
    global trk reach spx spy
    foreach key [array names reach] {
        lassign [split $key ,] chan n
        set xs $reach($key)
        if {[info exists spx($n)]} {
            lappend xs $spx($n)
            lappend spy($n) $trk($key)
            via2 $spx($n) $trk($key)
        } else {
            foreach other [array names reach *,$n] {
                if {$other ne $key} { error "net $n is in two channels and has no spine" }
            }
        }
        track $trk($key) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    foreach n [array names spx] {
        if {![info exists spy($n)]} { error "spine $n reaches nothing" }
        spine $spx($n) [tcl::mathfunc::min {*}$spy($n)] [tcl::mathfunc::max {*}$spy($n)]
    }
}

# stack from a tap ring's local interconnect up to metal3 at x y
proc anchor {x y} { mcon $x $y; via1 $x $y; via2 $x $y }

# generate a MIM cell of w x l um
proc mimcell {cell w l} {
    load $cell -force
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l]]
    save $cell
}

# place a generated MIM with its bottom plate's metal3 lower-left corner at x y, mirrored (flip h) so that
# its top plate faces east and the bottom plate's metal4 tab west; keeps its centre, the metal3 half
# sizes and the top plate's metal4 span in mimc()
proc mimat {name cell w l x y {flip ""}} {
    global mimc
    set hx [expr {$w/2.0 + 0.93}]
    set hy [expr {$l/2.0 + 0.2}]
    set cx [expr {$x + $hx}]
    set cy [expr {$y + $hy}]
    box values 0 0 0 0
    if {$flip eq "h"} {
        getcell $cell h child 0 0 parent [um $cx] [um $cy]
        set tx0 [expr {$cx - $w/2.0 + 0.925}]
        set tx1 [expr {$cx + $w/2.0 + 0.535}]
    } else {
        getcell $cell child 0 0 parent [um $cx] [um $cy]
        set tx0 [expr {$cx - $w/2.0 - 0.535}]
        set tx1 [expr {$cx + $w/2.0 - 0.925}]
    }
    set mimc($name) [list $cx $cy $hx $hy $tx0 $tx1 [expr {$cy - $l/2.0 + 0.195}] [expr {$cy + $l/2.0 - 0.195}]]
}

# join a MIM's top plate to the spine of its net by metal4 at height y, from the plate's side that faces
# the spine (the side away from the bottom plate's tab)
proc mimtop {name net y} {
    global mimc spx spy
    lassign $mimc($name) cx cy hx hy tx0 tx1 ty0 ty1
    if {$y < $ty0 + 0.5 || $y > $ty1 - 0.5} { error "strap of $name at $y misses its top plate" }
    via3 $spx($net) $y
    lappend spy($net) $y
    set xt [expr {$spx($net) > $cx ? $tx1 - 1.0 : $tx0 + 1.0}]
    rect m4 $spx($net) [expr {$y-0.5}] $xt [expr {$y+0.5}]
}

# join a MIM's bottom plate to a tap ring at height yr by metal3 at its centre line
proc mimbottom {name yr} {
    global mimc
    lassign $mimc($name) cx cy hx hy
    set x [expr {$cx - $hx + 1.0}]
    rect m3 [expr {$x-0.3}] $yr [expr {$x+0.3}] $cy
    anchor $x $yr
}

# rail track in place name of channel chan from x0 to x1, dropped at x1 by metal1 to a tap ring at yr:
# shields the tracks on either side of it
proc shield {chan name x0 x1 yr} {
    global trk
    set y $trk($chan,$name)
    track $y $x0 $x1
    via1 $x1 $y
    rect m1 [expr {$x1-0.115}] $y [expr {$x1+0.115}] $yr
    mcon $x1 $yr
}
