* mantx_xlat: 1.8-to-3.3 V translator
.subckt mantx_xlat in a ab vdd vl vss hold
* junctions: unshared diffusion 0.5 um long (ad = as = 0.5 W, pd = ps = 2 (W + 0.5))

* core inverter: drives MN2 and the release MRa, 12 um of gate, in about 0.3 ns
XMI1n inb in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMI1p inb in  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* DCVS latch. MN1/MN2 at gate 1.71 V must overpower MP1/MP2 at VSG 3.465 V (ss_cold, crossing):
* equation (2) form asks (W/L)n/(W/L)p >= about 3 there; drawn 8/1 (margin printed by the sizing bench)
XMN1 x in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
XMN2 y inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
* latch PMOS: weak so the NMOS wins; its slow rise into the ballast no longer times a's fall (MRa below)
XMP1 x y vl vl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMP2 y x vl vl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* latch-node ballast, 8x8 um MIM (~130 fF) each. (1) When in falls, MN1's gate-drain overlap steps the
* undriven x below VSS (-0.30 V at ss without it), which raised the latch PMOS |VGS| above 3.6 V.
* (2) Power-up skew: x's to VL and y's to VSS, so the latch wakes with x high and y low, the state that
* the controls held low (in = 0) command; when the core-good node d releases the NOR gates, a stays 0.
XCx x vl  sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCy y vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* core-good detector: d = VL holds a = ab = 0 while the core is absent; MD1 clears it once the core is
* up, and the keeper MK (long, weak) is then off, so no static current
XMD1 d vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMK  d e   vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
* inverter d -> e closes the keeper loop; minimum devices
XMEn e d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMEp e d vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* power-up skew: 5x5 um MIM (~50 fF) couples d up with VL, e down to VSS, against subthreshold leakage
XCd d  vl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCe e  vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* output NOR gates a = NOR(x, d, hold), ab = NOR(y, d, hold), each into an 8 um shifter pull-down and
* 20 fF of wire. hold comes from mantx_vlsw, high while the VL switch is open (design review X1); the
* high-side instance ties it to VSS. Put the x- and y-gated PMOS at VL: a falling while x is still low
* then kicks x less below VSS through their overlap (MP2's |VGS| at ff 3.576 V with them at the output,
* 3.553 V here). The hold-gated PMOS sit in the middle for the same reason: at the output, ab's fall
* kicked hold 0.11 V below VSS. The static-gated PMOS are 6 um, so that three in series rise about as
* fast as two did.
XMAp1 a  d  a1  vl  sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XMAp0 a1 hold a0 vl sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XMAp2 a0 x  vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMAn1 a  x  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMAn2 a  d  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMAn3 a  hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMBp1 ab d  b1  vl  sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XMBp0 b1 hold b0 vl sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XMBp2 b0 y  vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMBn1 ab y  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMBn2 ab d  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMBn3 ab hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* release from the core side (design review U1): inb pulls a down as in falls, 3 ns before x has risen
* through MP1 into its ballast; in pulls ab down as in rises. They fight the NOR's series PMOS only until
* the latch has flipped, and are off in both held states. 4 um: a falls 1.1 ns after in at ss_cold, 1.6 ns
* with core 1.71 V against VL 3.465 V; 8 um gains 0.3 ns there but slows the on edge through inb
XMRa a  inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMRb ab in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
.ends mantx_xlat
