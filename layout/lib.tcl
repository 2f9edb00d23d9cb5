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
