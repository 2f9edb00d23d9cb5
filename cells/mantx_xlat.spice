* mantx_xlat: ground-referenced 1.8-to-3.3 V translator (core VDD/VSS in, VL/VSS out).
* A core inverter makes the complement; NMOS MN1/MN2 (gates at core level) pull the cross-coupled
* PMOS MP1/MP2 at VL (a DCVS latch, no static current). The outputs are NOR gates of the latch node and
* the core-good node d, so that with the core absent both a and ab are 0 (both shifter pull-downs off).
* Core-good detector: MD1 (gate at VDD) pulls d low against the weak keeper MK; a kit MIM from d to VL
* makes d rise with VL when the core is absent, so the keeper latches d = VL (outputs held at 0), and
* the latch itself wakes in the state that in = 0 commands (ballast skew below).
* Once the core is up, MD1 holds d at VSS and the keeper is off: no static current in either state.
* a follows in (0/VL); ab is its complement. Device names as read by mantx/sizing.py:
*   MN1/MN2 translator NMOS, MP1/MP2 latch PMOS (ratio from equation (2) at core 1.71 V vs VL 3.465 V),
*   MD1/MK core-good pull-down and keeper (the same ratio form).
* Drain/source areas: unshared diffusion 0.5 um long, ad = as = 0.5 W, pd = ps = 2 (W + 0.5).
* Ports: in (core-level control), a ab (0/VL), vdd (core), vl, vss.
.subckt mantx_xlat in a ab vdd vl vss
* core inverter: complement of in, 1.8 V domain; sized to drive MN2's 8 um gate in well under 0.3 ns
XMI1n inb in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMI1p inb in  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* DCVS latch. MN1/MN2 at gate 1.71 V must overpower MP1/MP2 at VSG 3.465 V (ss_cold, crossing):
* equation (2) form asks (W/L)n/(W/L)p >= about 3 there; drawn 8/1 (margin printed by the sizing bench)
XMN1 x in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
XMN2 y inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
* latch PMOS: weak so the NMOS wins; 1 um still charges the NOR inputs (~15 fF) in about 0.3 ns at ss
XMP1 x y vl vl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMP2 y x vl vl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* latch-node ballast, 8x8 um MIM (~130 fF) each. (1) When in falls, MN1's gate-drain overlap steps the
* undriven x below VSS (-0.30 V at ss without it), which raised the latch PMOS |VGS| above 3.6 V.
* (2) Power-up skew: x's to VL and y's to VSS, so the latch wakes with x high and y low, the state that
* the controls held low (in = 0) command; when the core-good node d releases the NOR gates, a stays 0.
XCx x vl  sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCy y vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* core-good detector: MD1 against keeper MK (long, weak: flips once at power-up, speed irrelevant)
XMD1 d vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMK  d e   vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
* inverter d -> e closes the keeper loop; minimum devices
XMEn e d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMEp e d vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* power-up skew: 5x5 um MIM (~50 fF) couples d up with VL, e down to VSS, against subthreshold leakage
XCd d  vl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCe e  vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* output NOR gates a = NOR(x, d), ab = NOR(y, d) at VL; each drives an 8 um shifter pull-down
* (~25 fF with wire): series PMOS 4 um each, NMOS 2 um, about 0.2 ns at tt
XMAp1 a  d  a1  vl  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMAp2 a1 x  vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMAn1 a  x  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMAn2 a  d  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMBp1 ab d  b1  vl  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMBp2 b1 y  vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMBn1 ab y  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMBn2 ab d  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* release from the core side: inb drops a as in falls, without waiting for x to rise through MP1
* into its ballast; in drops ab the same way. Ratioed against the NOR's series PMOS (4 um / 1 um
* effective) at core 1.71 V against VL 3.465 V; the fight lasts until the latch has flipped
XMRa a  inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMRb ab in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
.ends mantx_xlat
