# mantx_xlat: drawn 1.8-to-3.3 V translator

set top mantx_xlat

source [file join [file dirname [info script]] lib.tcl]

snap internal
load $top -force

# devices: name, finger width, fingers, length, contact nets, gate nets (cells/mantx_xlat.spice).
# Pairs that share drain and source share diffusion: MA holds MAn1 and MAn2, MB holds MBn1 and MBn2,
# MAp holds MAp0 (outer fingers) and MAp1 (inner), MBp likewise.
set nmos {
    {MD1  2    1 0.5 {vss d}           {vdd}}
    {MI1n 2    1 0.5 {vss inb}         {in}}
    {MN1  4    2 0.5 {vss x vss}       {in in}}
    {MN2  4    2 0.5 {vss y vss}       {inb inb}}
    {MEn  0.42 1 0.5 {vss e}           {d}}
    {MA   2    2 0.5 {vss a vss}       {x d}}
    {MAn3 1    1 0.5 {vss a}           {hold}}
    {MRa  2    2 0.5 {vss a vss}       {inb inb}}
    {MB   2    2 0.5 {vss ab vss}      {y d}}
    {MBn3 1    1 0.5 {vss ab}          {hold}}
    {MRb  2    2 0.5 {vss ab vss}      {in in}}
}
set pcore {
    {MI1p 2    2 0.5 {vdd inb vdd}     {in in}}
}
set pmos {
    {MEp  0.42 1 0.5 {vl e}            {d}}
    {MK   0.42 1 4   {d vl}            {e}}
    {MP1  1    1 0.5 {vl x}            {y}}
    {MP2  1    1 0.5 {vl y}            {x}}
    {MAp2 2    2 0.5 {vl a0 vl}        {x x}}
    {MAp  3    4 0.5 {a0 a1 a a1 a0}   {hold d d hold}}
    {MBp2 2    2 0.5 {vl b0 vl}        {y y}}
    {MBp  3    4 0.5 {b0 b1 ab b1 b0}  {hold d d hold}}
}

# channels, bottom to top: NMOS gates inside the VSS ring, NMOS drains, PMOS drains, PMOS gates inside
# the n-well rings. Rail tracks (s1, s2 ...) shield x, y and the weakly held pair d, e from each other and
# from the switching nets, and empty places (-) space their spines: with x beside y, y's fall coupled x
# below VSS as in fell (MAp2's |VGS| 3.615 V at ff); with d beside them, d fell to -0.15 V and with e
# beside hold, e rose 87 mV above VL (MEp 3.612 and 3.599 V)
set gap 1.0
set yng [expr {$tap + 0.45}]
set yng1 [channel ng $yng 1 {in inb hold s1 d s2 x s3 y s4 vdd}]
set yn0 [expr {$yng1 + 0.75}]
set yn1 [expr {$yn0 + 4}]
set ringn1 [expr {$yn1 + $ndiff_ptap + $tap}]
set yns1 [channel ns [expr {$ringn1 + 0.5}] 1 {inb a ab s1 e d s2 x s3 y}]
set yps1 [channel ps [expr {$yns1 + $pitch}] 1 {inb a0 a1 a b0 b1 ab s1 e d s2 x s3 y}]
set ringp0 [expr {$yps1 + 0.5}]
set yp0 [expr {$ringp0 + $tap + $ndiff_ptap}]
set yp1 [expr {$yp0 + 3}]
set ypg1 [channel pg [expr {$yp1 + 0.75}] 1 {in hold s1 e d s2 x s3 y}]
set ringp1 [expr {$ypg1 + 0.45 + $tap}]

# NMOS row, butted to the ring's west side. The PMOS rows keep 0.4 um from their rings: a butted n-tap
# lies under the PMOS's p implant in the written GDS and reads back as a p-tap in the n-well
set x0 [expr {$tap + $ndiff_ptap}]
set xn1 [row nfet s $x0 $yn0 $gap $nmos]

# PMOS rows: MI1p in an n-well of its own at VDD, the rest in the n-well at VL, 2 um apart
set xd1 [expr {[row pfet n $x0 $yp1 $gap $pcore] + $ndiff_ptap + $tap}]
set xl0 [expr {$xd1 + 2*$well_tap + 2.0}]
set xp1 [row pfet n [expr {$xl0 + $tap + $ndiff_ptap}] $yp1 $gap $pmos]

# spines east of the rows, each shield's drop to its ring east of the spines
set xs0 [expr {max($xn1, $xp1) + 1.2}]
set k 0
foreach n {in inb a ab hold - e d - x - y} { set spx($n) [expr {$xs0 + $k*0.9}]; incr k }
unset spx(-)
set spx(vdd) [expr {$tap/2}]
set xdrop [expr {$spx(y) + 1.0}]
set xe [expr {$xdrop + 3*0.7 + 0.8}]

# rings: VSS around the NMOS, VDD around MI1p, VL around the other PMOS
ring 0 0 $xe $ringn1 mvpsd mvpsc
ring 0 $ringp0 $xd1 $ringp1 mvnsd mvnsc
ring $xl0 $ringp0 $xe $ringp1 mvnsd mvnsc
rect nwell -$well_tap [expr {$ringp0-$well_tap}] [expr {$xd1+$well_tap}] [expr {$ringp1+$well_tap}]
rect nwell [expr {$xl0-$well_tap}] [expr {$ringp0-$well_tap}] [expr {$xe+$well_tap}] [expr {$ringp1+$well_tap}]
butt MD1 w mvndiff mvpsd

# wire every device to its ring and tracks
set yrn [expr {$ringn1 - $tap/2}]
set yrp [expr {$ringp0 + $tap/2}]
hook [lmap d $nmos {lindex $d 0}] vss $yrn ns ng
hook MI1p vdd $yrp ps pg
hook [lmap d $pmos {lindex $d 0}] vl $yrp ps pg

# MIMs over the rows, mirrored so that their top plates face the spines, 1.6 um from any other metal3:
# the ballast MIM west, the skew MIM east of it, its strap clear above (VSS pair) or below (VL pair);
# bottom plates down to the VSS ring, up to the VL ring
mimcell ${top}_c5 5 5
mimcell ${top}_c8 8 8
load $top
set xmv [expr {$spx(vdd) + 0.25 + 1.6}]
mimat cy ${top}_c8 8 8 $xmv 1.0 h
mimat ce ${top}_c5 5 5 [expr {$xmv + 8 + 1.86 + 2.0}] 1.0 h
mimat cx ${top}_c8 8 8 $xl0 [expr {$ringp1 - 1.0 - 8.4}] h
mimat cd ${top}_c5 5 5 [expr {$xl0 + 8 + 1.86 + 2.0}] [expr {$ringp1 - 1.0 - 5.4}] h
if {$xl0 + 2*1.86 + 13 + 2.0 > $xs0 - 0.25 - 1.6} { error "MIMs reach the spines" }
mimtop ce e [lindex $mimc(ce) 1]
mimtop cy y [expr {[lindex $mimc(cy) 7] - 1.0}]
mimtop cd d [lindex $mimc(cd) 1]
mimtop cx x [expr {[lindex $mimc(cx) 6] + 1.0}]
mimbottom ce [expr {$tap/2}]
mimbottom cy [expr {$tap/2}]
mimbottom cd [expr {$ringp1 - $tap/2}]
mimbottom cx [expr {$ringp1 - $tap/2}]

# vdd: MD1's gate up to the VDD ring
anchor $spx(vdd) $yrp
lappend spy(vdd) $yrp
lay

# shields, each dropped to its ring east of the spines
foreach {chan yr names} [list ng [expr {$tap/2}] {s1 s2 s3 s4} ns $yrn {s1 s2 s3} ps $yrp {s1 s2 s3} \
                              pg [expr {$ringp1 - $tap/2}] {s1 s2 s3}] {
    set xs {}
    foreach key [array names reach $chan,*] { set xs [concat $xs $reach($key)] }
    set k 0
    foreach name $names {
        shield $chan $name [tcl::mathfunc::min {*}$xs] [expr {$xdrop + 0.7*$k}] $yr
        incr k
    }
}

# ports on metal, probes for the benches
foreach n {in hold a ab x y d} {
    set ym [expr {([tcl::mathfunc::min {*}$spy($n)] + [tcl::mathfunc::max {*}$spy($n)])/2}]
    label_at $n m3 $spx($n) $ym [expr {$n in {in hold a ab}}]
}
mcon [expr {$tap/2}] [expr {$tap/2}]
label_at vss m1 [expr {$tap/2}] [expr {$tap/2}]
mcon [expr {$tap/2}] [expr {$ringp1 - $tap/2}]
label_at vdd m1 [expr {$tap/2}] [expr {$ringp1 - $tap/2}]
mcon [expr {$xe - $tap/2}] [expr {$ringp1 - $tap/2}]
label_at vl m1 [expr {$xe - $tap/2}] [expr {$ringp1 - $tap/2}]

# write the cell and its GDS into the current folder
save $top
gds write $top.gds
