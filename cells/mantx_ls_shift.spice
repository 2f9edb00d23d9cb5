* mantx_ls_shift: low-side dynamic floating level shifter
.subckt mantx_ls_shift a ab q qb vfl vl vss hold
* junctions: unshared diffusion 0.5 um long (ad = as = 0.5 W, pd = ps = 2 (W + 0.5))

* pull-downs, body VSS: equation (2) margin 5.4 at ss_cold, least VL against widest swing; drains reach VFL, 6.9 V at ff
XM1 nl1 a  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
XM2 nr1 ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17

* hold pull-down beside M2: while VDDH is missing, hold commands the latch off through M4 as ab does,
* whatever state it was in (design review F1). Half M2's width: equation (2) still leaves it a margin
* of 2.7 at ss_cold, and it draws nothing once M8 has taken qb to VL and M4 is off
XMH nr1 hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* protection PMOS, gate VL, each in an n-well of its own tied to its source (no body effect)
XM3 nl1 vl q  q  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
XM4 nr1 vl qb qb sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33

* latch PMOS. Their width sets the off edge: q rises through M5, driven by the swing less |Vtp| while M4
* holds qb, and charges nl1 from 0 V on its way. 3 um leaves equation (1) a margin of 2.0 at ss_cold
XM5 q  qb vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
XM6 qb q  vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7

* weak reset to VL, long and narrow: M6 must overpower M8 at the trip point
XM7 q  qb vl vl sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XM8 qb q  vl vl sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* power-up skew, q to VFL and qb to VL, so that the latch wakes off (q high). Cq 3x3 um MIM (~20 fF):
* 5x5 um loaded q with 50 fF and took 2 ns of the off edge at ss_cold. Cqb 5x5 um (~50 fF) outweighs the
* extracted q-qb coupling, which kicked qb 0.12 V below VL and took M5 to 3.582 V at ff, 0 C with 3x3 um
XCq  q  vfl  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCqb qb vl   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends mantx_ls_shift
