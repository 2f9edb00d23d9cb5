* Test case for mantx/sizing.py: the high-side case with the protection PMOS XM3/XM4 in an n-well at
* VDDH (design review R3): the sizing must take them at the flip point's body bias.
.subckt mantx_hs_shift a ab q qb vddh vfh vss
XM1 nl1 a  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XM2 nr1 ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
XM3 nl1 vfh q  vddh sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XM4 nr1 vfh qb vddh sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XM5 q  qb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XM6 qb q  vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XM7 q  qb vfh vfh sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XM8 qb q  vfh vfh
+ sky130_fd_pr__nfet_g5v0d10v5 w = 0.42 l = 1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ continuation and spaces
XCq q vddh sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends mantx_hs_shift
