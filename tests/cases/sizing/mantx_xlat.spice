* Test case for mantx/sizing.py: a translator with the devices the sizing reads (MN1/MN2 into the
* cross-coupled MP1/MP2; core-good MD1 against keeper MK, inverter MEp/MEn); output gates left out.
.subckt mantx_xlat in a ab vdd vl vss hold
XMI1n inb in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMI1p inb in  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMN1 x in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XMN2 y inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XMP1 x y vl vl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMP2 y x vl vl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMD1 d vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMK  d e   vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMEn e d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMEp e d vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends mantx_xlat
