* Test case for mantx/sizing.py: garbled shifters, one slip per subcircuit; reading each must fail.
* cut_line: XM3 lost its body node.
.subckt cut_line a ab q qb vddh vfh vss
XM1 nl1 a  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XM3 nl1 vfh q sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
.ends cut_line
* no_ad: XM5 has no drain area.
.subckt no_ad a ab q qb vddh vfh vss
XM5 q  qb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.5 pd=3 ps=3
.ends no_ad
* micron_suffix: w written with a unit suffix (the kit takes microns as plain numbers).
.subckt micron_suffix a ab q qb vddh vfh vss
XM1 nl1 a  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6u l=0.5 ad=3 as=3 pd=13 ps=13
.ends micron_suffix
* no_m5: the latch PMOS XM5 is missing.
.subckt no_m5 a ab q qb vddh vfh vss
XM1 nl1 a  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XM2 nr1 ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
XM3 nl1 vfh q  q  sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XM4 nr1 vfh qb qb sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XM6 qb q  vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XM7 q  qb vfh vfh sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XM8 qb q  vfh vfh sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends no_m5
* well_at_vss: XM3's n-well on the substrate rail, which the sizing does not take.
.subckt well_at_vss a ab q qb vddh vfh vss
XM1 nl1 a  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XM2 nr1 ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
XM3 nl1 vfh q  vss sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XM4 nr1 vfh qb qb sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XM5 q  qb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XM6 qb q  vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XM7 q  qb vfh vfh sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XM8 qb q  vfh vfh sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends well_at_vss
* not_crossed: XM5's gate on its own drain, so the latch is not cross-coupled.
.subckt not_crossed a ab q qb vddh vfh vss
XM1 nl1 a  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XM2 nr1 ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
XM3 nl1 vfh q  q  sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XM4 nr1 vfh qb qb sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XM5 q  q  vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XM6 qb q  vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XM7 q  qb vfh vfh sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XM8 qb q  vfh vfh sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends not_crossed
* no_ends: the subcircuit is never closed.
.subckt no_ends a ab q qb vddh vfh vss
XM1 nl1 a  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
