* mantx_vlsw: power-up switch between VL and the output NMOS's source and p-well (vls).
* With VL up and VDDH still at 0 V, MN's p-well-to-drain diode and MP's drain-to-n-well diode would carry
* current from VL into VDDH, and MN (gate at VL) would conduct in reverse. MSW (n-well at VL) holds vls
* apart from VL until VDDH exceeds VL: no diode or channel path joins VL to out while it is off.
* Sense: MPS (source and n-well at VFH = VDDH - 3.3 V, gate at VL) conducts only when VFH exceeds
* VL + |Vtp|, i.e. when VDDH > VL + 4.3 V; MNC (gate at VL) clamps the sensed node hup to VL - Vtn
* for MS2's gate. MS2 flips the latch swg/swgb (inverter A, weak keeper inverter B) once; a MIM from swg
* to VL (and MSW's own gate-to-well capacitance) makes swg wake high with VL (switch off).
* After the flip MS2 holds swg at VSS and the keeper PMOS is off: no static current in either state.
* If VDDH later falls the latch stays set; the specification's start-up orders never do that.
* Drain/source areas: unshared diffusion 0.5 um long, ad = as = 0.5 W, pd = ps = 2 (W + 0.5);
* MSW as fingers with shared diffusion, ad = as = 0.3 W, pd = ps = W + 0.6 per finger.
* Ports: vls (to mantx_out's vl), vfh, vl, vss.
.subckt mantx_vlsw vls vfh vl vss
* sense: |VGS| of MPS is VL - VFH, at most 3.465 V (VFH = 0 before VDDH); it only charges a gate
XMPS m   vl  vfh vfh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMNC m   vl  hup vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* MS2: gate at ~2 V (VL - Vtn with body effect, ss_cold) must overpower keeper MBp (L 4 um)
XMS2 swg hup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
* latch: inverter A swg -> swgb (minimum), keeper inverter B swgb -> swg (weak PMOS)
XMAn swgb swg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMAp swgb swg vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMBn swg swgb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMBp swg swgb vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
* power-up skew, 5x5 um MIMs
XCs  swg  vl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCsb swgb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* MSW: 120 x 15 um = 1800 um (about 0.003 mm2). MN's falling-edge current lifts vls above VL by the
* switch's on-resistance, and MSW's |VGS| (gate at VSS) is vls itself: 300 um gave 3.68 V at tt; at
* ff (VL 3.465 V) the lift must stay well under 0.135 V. Its gate moves once, at power-up.
XMSW vls swg vl vl sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 m=120 ad=4.5 as=4.5 pd=15.6 ps=15.6
.ends mantx_vlsw
