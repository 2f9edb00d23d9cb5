# mantx_ls_core: drawn low-side core

# device sizes: total width, fingers, length (um)
# Resize here and in cells/mantx_ls_shift.spice or mantx_ls_drv.spice together. M1 and M3 keep an even
# finger count (sources at both ends of each device), M5 and M7 a single finger; the hold pull-down MH is
# one finger of M1's width at the east end of M1's row.
array set size {
    M1   {8    2 0.5}
    MH   {4    1 0.5}
    M3   {16   4 0.5}
    M5   {3    1 0.5}
    M7   {0.42 1 1}
    MD1n {1    1 0.5}
    MD1p {6    2 0.5}
    MD2n {4    1 0.5}
    MD2p {4    1 0.5}
    MD3n {8    2 0.5}
    MD3p {20   5 0.5}
}
# skew MIMs, w and l (um): Cq on q, Cqb on qb
array set mim {cq {3 3} cqb {5 5}}

set top mantx_ls_core

source [file join [file dirname [info script]] lib.tcl]

snap internal
load $top -force

# shifter with its hold pull-down, and three-stage pre-driver between VFL and VL
shifter_core vfl vl gn {MD1 MD2 MD3} hold

# write the cell and its GDS into the current folder
save $top
gds write $top.gds
