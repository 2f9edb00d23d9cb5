* mantx_ls_shift: low-side dynamic floating level shifter (the driver paper's Fig. 4 topology).
* The same form as mantx_hs_shift, one domain lower: M3..M8 float between VL and VFL = VL + 3.3 V, and
* the protection PMOS M3/M4 are gated at VL. Pull-downs M1/M2 are ground-referenced (body VSS, drains
* rise to VFL). When M1 pulls nl1 to VSS, M3 drags nl2 (q) down until the latch M5/M6 flips; weak reset
* M7 then pulls nl2 to VL, which cuts M3 off: current flows only while the latch flips. M3/M4 sit in
* n-wells tied to their own sources (never a well at VL). M7/M8 are in an isolated p-well at VL inside
* a deep n-well at VFL.
* Power-up skew: kit MIMs tie q to VFL and qb to VL, so the latch wakes in its off state (q high).
* "on" (a = VL): q falls to VL; "off" (ab = VL): qb falls, q rises.
* Drain/source areas: unshared diffusion 0.5 um long, ad = as = 0.5 W, pd = ps = 2 (W + 0.5).
* Ports: a ab (0/VL from mantx_xlat), q qb (latch nodes nl2/nr2, VL..VFL), vfl vl vss.
.subckt mantx_ls_shift a ab q qb vfl vl vss
* M1/M2: equation (2) needs (W/L)1/(W/L)5 >= ~0.5 at Vin = VL 3.135 V; 8 um also sinks ~2 mA so the
* flip is fast; drains see up to VFL, 6.9 V at ff
XM1 nl1 a  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
XM2 nr1 ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
* M3/M4: equation (1) with zero body bias needs (W/L)3/(W/L)5 >= ~3.3 at a 3.135 V swing; drawn 16
XM3 nl1 vl q  q  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
XM4 nr1 vl qb qb sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
* M5/M6: latch PMOS, minimum-class 1 um so the pull-down path wins even at ss_cold, where M3 has
* little overdrive left near the trip point; they set the (slower) off edge, covered by the dead time
XM5 q  qb vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
XM6 qb q  vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
* M7/M8: weak reset, long and narrow: M6 must overpower M8 at the trip point (margin printed by the sizing bench)
XM7 q  qb vl vl sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XM8 qb q  vl vl sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* power-up skew capacitors, 5x5 um MIM (~50 fF each), against the latch nodes' ~20 fF
XCq  q  vfl  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCqb qb vl   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends mantx_ls_shift
