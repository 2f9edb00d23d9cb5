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
    MD2n {4    1 0.5}
    MD2p {24   6 0.5}
}
# skew MIMs, w and l (um): Cq on q, Cqb on qb
array set mim {cq {3 3} cqb {5 5}}

set top mantx_hs_core

source [file join [file dirname [info script]] lib.tcl]

snap internal
load $top -force

# shifter and two-stage pre-driver between VDDH and VFH
shifter_core vddh vfh gp {MD1 MD2}

# write the cell and its GDS into the current folder
save $top
gds write $top.gds
