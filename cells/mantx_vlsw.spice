* mantx_vlsw: VL switch for the output NMOS's source and p-well
.subckt mantx_vlsw vls vfh vl vss hold ah

* set sense: on once VFH exceeds VL + |Vtp|; MNC clamps hup to VL - Vtn for the NMOS gates below
* MPS 4 um must beat MDH (gate at VL) at ss_cold, where VFH tops out only 2.23 V above VL
XMPS m   vl  vfh vfh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMNC m   vl  hup vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* reset sense: on once VFH falls below VL - |Vtp|, reverse biased by at least 2.2 V while VDDH is up
* MPR 4 um against the weak MDR: the switch opens within a few tenths of a volt of VFH = VL - |Vtp|
XMPR r   vfh vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* set-reset pair: each sense pulls its node up against the other node's weak pull-down, then wins it
* over; long and narrow so either sense device wins near its own threshold
XMDR r   hup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMDH hup r   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84

* r floats at VL from MPR's turn-off until the set, while VFH rises another 3.5 V: MPR's gate-drain
* overlap lifted it 0.39 V above VL (over 3.6 V on MDH's gate at ff); an 8x8 um MIM (~130 fF) holds it near VL
XCr  r    vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* set: MS2 is slow on purpose. With the controls low the load floats near 0 V, and closing MSW charges
* it to VL through MN: a 4 um MS2 closed the switch in 5 ns with 11 mA from VL at tt; 0.42/4 takes
* about 0.7 us and 0.25 mA. Its gate, about 2 V at ss_cold, still beats keeper MBp (L 8 um)
XMS2 swg hup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84

* reset: MPU lifts MSW's gate at once (the keeper alone takes microseconds) and holds it at VL while the
* switch is open and vls follows the output: at VDDH's return the high side flips back on and the output
* steps 3.6 V; MSW's gate-drain overlap lifted swg 0.18 V above VL with a 4 um MPU (3.65 V at ff)
XMIp rb  r   vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMIn rb  r   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMPU swg rb  vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

* latch: inverter A swg -> swgb, keeper inverter B swgb -> swg (weak PMOS)
* MAn 1 um holds swgb at VSS as swg rises: at 0.42 um swgb dipped 0.14 V below VSS (MBp 3.60 V at ff)
XMAn swgb swg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMAp swgb swg vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMBn swg swgb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMBp swg swgb vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84

* hold: high while the switch is open, so that the low side is held off without VDDH (design review X1,
* F1), and kept high after the switch closes until the high side's translator output ah rises: the first
* low-side turn-on after VDDH returns then finds the output at VDDH, not below VL (F1). A latch: swgb low
* (switch open) sets it through MHp; ah resets it through MHa and MHn once swgb is high (closed); hb =
* NOT hold keeps it, through the long keeper MPk while set and MHk while clear. The set follows swgb,
* a clean copy of swg, whose fall through MS2 takes microseconds. MHn at VSS: at hold, swgb's fast fall
* as the switch opens kicked the node between the NMOS 0.23 V below VSS (MHk 3.70 V at ff).
* MHn and MHk, 4 um each in series, hold it at VSS as the old 2 um inverter did against the edges
* that the translator's and the low-side core's hold gates couple into it
XMHn hx   swgb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMHk hold hb   hx  vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMHa hold ah   hx  vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMHp hold swgb vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* keeper, long and narrow: MHa and MHn overpower it at the release, and it is off once hb is high. A
* series pair gated by ah and hb in its place left a node between them floating, kicked by ah at every
* hs_on (hb 0.19 V above VL, MHk 3.65 V at ff)
XMPk hold hb   vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
* hb = NOT hold: MKp 2 um holds hb at VL against ah's edges and hold's fall at the release, which took
* a minimum inverter's output 0.17 V below VSS (3.63 V on a PMOS gated by hb, ff)
XMKn hb hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMKp hb hold vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* power-up skew, 5x5 um MIMs: swg wakes high with VL (switch open)
XCs  swg  vl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCsb swgb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* MSW: 120 x 15 um = 1800 um; MN's falling-edge current lifts vls, MSW's source then, above VL, and
* with its gate at VSS its |VGS| is vls itself: 300 um gave 3.68 V at tt (design note 4)
XMSW vls swg vl vl sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 m=120 ad=4.5 as=4.5 pd=15.6 ps=15.6
.ends mantx_vlsw
