# mantx_vlsw: drawn VL switch

set top mantx_vlsw

source [file join [file dirname [info script]] lib.tcl]

snap internal
load $top -force

# MSW: 120 fingers of 15 um (cells/mantx_vlsw.spice), sources at both ends
array set msw {fw 15 nf 120 l 0.5}

# devices: name, finger width, fingers, length, contact nets, gate nets (cells/mantx_vlsw.spice)
set nmos {
    {MDR  0.42 1 8   {vss r}         {hup}}
    {MDH  0.42 1 8   {vss hup}       {r}}
    {MS2  0.42 1 4   {vss swg}       {hup}}
    {MIn  1    1 0.5 {vss rb}        {r}}
    {MAn  1    1 0.5 {vss swgb}      {swg}}
    {MBn  0.42 1 0.5 {vss swg}       {swgb}}
    {MHn  2    4 0.5 {vss hx hold hx vss} {swgb hb hb swgb}}
    {MHa  2    1 0.5 {hx hold}       {ah}}
    {MKn  1    1 0.5 {vss hb}        {hold}}
    {MNC  1    1 0.5 {m hup}         {vl}}
}
set pfh {
    {MPS  2    2 0.5 {vfh m vfh}     {vl vl}}
}
set pmos {
    {MPR  2    2 0.5 {vl r vl}       {vfh vfh}}
    {MIp  1    1 0.5 {vl rb}         {r}}
    {MPU  2.5  8 0.5 {vl swg vl swg vl swg vl swg vl} {rb rb rb rb rb rb rb rb}}
    {MAp  0.42 1 0.5 {vl swgb}       {swg}}
    {MBp  0.42 1 8   {vl swg}        {swgb}}
    {MHp  2    1 0.5 {vl hold}       {swgb}}
    {MPk  0.42 1 4   {vl hold}       {hb}}
    {MKp  2    1 0.5 {vl hb}         {hold}}
}

# vls bus along the south side, metal1 to metal4
set ybus 4.0
set ybc [expr {$ybus/2}]

# MSW in its VL ring above the bus: gate pads north to the swg track, drains south to the bus, sources
# up to the VL bar over the fingers
set ringw0 [expr {$ybus + 0.5}]
set yw0 [expr {$ringw0 + $tap + $ndiff_ptap}]
set yw1 [expr {$yw0 + $msw(fw)}]
set yswg [expr {$yw1 + 0.75}]
set ringw1 [expr {$yswg + 0.45 + $tap}]
set x0 [expr {$tap + $ndiff_ptap}]
device MSW sky130_fd_pr__pfet_g5v0d10v5 $msw(fw) $msw(nf) $msw(l) n [expr {$x0 + [span $msw(nf) $msw(l)]/2.0}] $yw1
set xw1 [expr {$dev(MSW,x1) + $ndiff_ptap + $tap}]
ring 0 $ringw0 $xw1 $ringw1 mvnsd mvnsc
rect nwell -$well_tap [expr {$ringw0-$well_tap}] [expr {$xw1+$well_tap}] [expr {$ringw1+$well_tap}]

# small devices above MSW's n-well, side by side about the spines: the NMOS west in their VSS ring (gate
# channel inside, drain channel above), the PMOS east (drain channel below their rings, gate channel
# inside). Facing channels share heights, so each place holds a west net whose spine is west of the east
# net's spine, or the same net, or a net of one channel alone (hx): spines, west to east, hup vl r swg
# swgb rb hb m hold ah, then vfh at MPS's ring. An empty place keeps the weakly held hb a track from hold,
# and ah runs beside hold alone.
set y0 [expr {$ringw1 + $well_tap + 1.5}]
set ylow [expr {$y0 + $tap + 0.45}]
channel ng $ylow 1 {hup vl r swg swgb hb - hold ah}
set yps1 [channel ps $ylow 1 {r swg swgb rb m hb - hold}]
set yn0 [expr {$ylow + 8*$pitch + 0.75}]
set yn1 [expr {$yn0 + 2}]
set ringn1 [expr {$yn1 + $ndiff_ptap + $tap}]
set ringp0 [expr {$yps1 + 0.5}]
set yp0 [expr {$ringp0 + $tap + $ndiff_ptap}]
set yp1 [expr {$yp0 + 2.5}]
set yhigh [expr {$yp1 + 0.75}]
channel ns $yhigh 1 {hup r swg swgb rb m hb - hold hx}
set ypg1 [channel pg $yhigh 1 {vl r swg swgb rb vfh hb - hold}]
set ringp1 [expr {$ypg1 + 0.45 + $tap}]

# NMOS row butted to its ring's west side (PMOS keep 0.4 um from theirs, as in mantx_xlat.tcl); MPS in
# an n-well of its own at VFH, the VL PMOS 2 um from it
set gap 1.0
set xn1 [expr {[row nfet s $x0 $yn0 $gap $nmos] + $ndiff_ptap + $tap}]
set xs0 [expr {$xn1 + 1.2}]
set k 0
foreach n {hup vl r swg swgb rb hb m hold ah} { set spx($n) [expr {$xs0 + $k*0.9}]; incr k }
set xf0 [expr {$spx(ah) + 1.2}]
set spx(vfh) [expr {$xf0 + $tap/2}]
set xf1 [expr {[row pfet n [expr {$xf0 + $tap + $ndiff_ptap}] $yp1 $gap $pfh] + $ndiff_ptap + $tap}]
set xl0 [expr {$xf1 + 2*$well_tap + 2.0}]
set xl1 [expr {[row pfet n [expr {$xl0 + $tap + $ndiff_ptap}] $yp1 $gap $pmos] + $ndiff_ptap + $tap}]
if {$xl1 > $xw1} { error "the small devices are wider than MSW" }

# rings and wells
ring 0 $y0 $xn1 $ringn1 mvpsd mvpsc
ring $xf0 $ringp0 $xf1 $ringp1 mvnsd mvnsc
ring $xl0 $ringp0 $xl1 $ringp1 mvnsd mvnsc
rect nwell [expr {$xf0-$well_tap}] [expr {$ringp0-$well_tap}] [expr {$xf1+$well_tap}] [expr {$ringp1+$well_tap}]
rect nwell [expr {$xl0-$well_tap}] [expr {$ringp0-$well_tap}] [expr {$xl1+$well_tap}] [expr {$ringp1+$well_tap}]
butt MDR w mvndiff mvpsd

# wire the small devices to their rings and tracks
set yrn [expr {$ringn1 - $tap/2}]
set yrp [expr {$ringp0 + $tap/2}]
hook [lmap d $nmos {lindex $d 0}] vss $yrn ns ng
hook MPS vfh $yrp ps pg
hook [lmap d $pmos {lindex $d 0}] vl $yrp ps pg

# VL ring: MPS's gate track runs on to its west side
set xva [expr {$xl0 + $tap/2}]
lappend reach(pg,vl) $xva
mcon $xva $trk(pg,vl)
via1 $xva $trk(pg,vl)

# MSW gates to the swg track, joined to the swg spine
foreach k [seq 0 [expr {$msw(nf)-1}]] { stub MSW $k $yswg }
track $yswg [lindex $dev(MSW,g) 0] [lindex $dev(MSW,g) end]
via2 $spx(swg) $yswg
lappend spy(swg) $yswg

# vls bus: drains down to metal1, one via1 each to metal2, via2 and via3 rows up to metals 3 and 4
set xb1 [expr {$xw1 - $tap}]
foreach layer {m1 m2 m3 m4} { rect $layer $tap 0.3 $xb1 [expr {$ybus - 0.3}] }
foreach k [seq 1 $msw(nf) 2] { strip MSW $k $ybc }
for {set x [expr {$tap + 0.5}]} {$x < $xb1 - 0.5} {set x [expr {$x + 1.0}]} {
    foreach y {1.0 3.0} { via2 $x $y; via3 $x $y }
}

# VL bar over the fingers: via1 rows on every source, via2 rows over the drains between them up to
# metal3; the ring's sides join it
set ymid [expr {($yw0 + $yw1)/2}]
set yv0 [expr {$ymid - 3.0}]
set yv1 [expr {$ymid + 3.0}]
rect m2 0 $yv0 $xw1 $yv1
rect m3 -0.05 $yv0 [expr {$xw1 + 0.05}] $yv1
foreach k [seq 0 $msw(nf) 2] {
    set x [lindex $dev(MSW,c) $k]
    for {set y [expr {$yv0 + 0.3}]} {$y < $yv1 - 0.2} {set y [expr {$y + 0.6}]} { via1 $x $y }
}
foreach k [seq 1 $msw(nf) 2] {
    set x [lindex $dev(MSW,c) $k]
    for {set y [expr {$yv0 + 0.4}]} {$y < $yv1 - 0.3} {set y [expr {$y + 0.8}]} { via2 $x $y }
}
foreach x [list [expr {$tap/2}] [expr {$xw1 - $tap/2}]] {
    for {set y [expr {$yv0 + 0.4}]} {$y < $yv1 - 0.3} {set y [expr {$y + 0.8}]} { anchor $x $y }
}
lappend spy(vl) $ymid

# MIMs over the rows, 1.6 um from any other metal3: Cr (8x8) and Csb (5x5) over the NMOS, mirrored so
# that their top plates face the spines, bottom plates down to the VSS ring; Cs (5x5) over the VL PMOS,
# bottom plate up to the VL ring
mimcell ${top}_c5 5 5
mimcell ${top}_c8 8 8
load $top
mimat cr ${top}_c8 8 8 1.0 [expr {$y0 + 1.0}] h
mimat csb ${top}_c5 5 5 [expr {1.0 + 8 + 1.86 + 2.0}] [expr {$y0 + 1.0}] h
mimat cs ${top}_c5 5 5 [expr {$xl0 + 1.0}] [expr {$ringp1 - 1.0 - 5.4}]
if {1.0 + 2*1.86 + 13 + 2.0 > $xs0 - 0.25 - 1.6} { error "MIMs reach the spines" }
mimtop csb swgb [lindex $mimc(csb) 1]
mimtop cr r [expr {[lindex $mimc(cr) 7] - 1.0}]
mimtop cs swg [lindex $mimc(cs) 1]
mimbottom csb [expr {$y0 + $tap/2}]
mimbottom cr [expr {$y0 + $tap/2}]
mimbottom cs [expr {$ringp1 - $tap/2}]

# VFH ring to its spine
anchor $spx(vfh) [expr {$ringp1 - $tap/2}]
lappend spy(vfh) [expr {$ringp1 - $tap/2}]
lay

# ports on metal, probes for the benches
label_at vls m3 [expr {$tap + 1.0}] $ybc
label_at vl m3 1.0 $ymid
foreach n {hold ah} {
    set ym [expr {([tcl::mathfunc::min {*}$spy($n)] + [tcl::mathfunc::max {*}$spy($n)])/2}]
    label_at $n m3 $spx($n) $ym
}
foreach n {swg swgb r hup hb} {
    set ym [expr {([tcl::mathfunc::min {*}$spy($n)] + [tcl::mathfunc::max {*}$spy($n)])/2}]
    label_at $n m3 $spx($n) $ym 0
}
mcon [expr {$tap/2}] [expr {$y0 + $tap/2}]
label_at vss m1 [expr {$tap/2}] [expr {$y0 + $tap/2}]
mcon [expr {$xf0 + $tap/2}] $yrp
label_at vfh m1 [expr {$xf0 + $tap/2}] $yrp

# write the cell and its GDS into the current folder
save $top
gds write $top.gds
