* Test case for mantx/sizing.py: a low-side shifter with the sides unequal the other way round
* (XM2 narrower than XM1, so the right flip is the worst).
.subckt mantx_ls_shift a ab q qb vfl vl vss
XM1 nl1 a  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
XM2 nr1 ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XM3 nl1 vl q  q  sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XM4 nr1 vl qb qb sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XM5 q  qb vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XM6 qb q  vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XM7 q  qb vl vl sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XM8 qb q  vl vl sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends mantx_ls_shift
