* mantx_keep: receive-hold keeper and output hand-over
.subckt mantx_keep keep ar abr out vddh vfh vl vdd vss
* junctions: unshared diffusion 0.5 um long (ad = as = 0.5 W, pd = ps = 2 (W + 0.5))

* keeper translator and shifter; the shifter wakes off (q high), so the keeper is off after power-up
Xxlat   keep ak kb vdd vl vss vss mantx_xlat
Xshiftk ak kb qk qbk vddh vfh vss mantx_hs_shift

* keeper buffer: stage 1 as the output pre-driver's, so qk sees the load that the shifter was sized for
XMB1p k1 qk vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=4.5 as=4.5 pd=19 ps=19
XMB1n k1 qk vfh  vfh  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* stage 2 turns the keeper on over about 200 ns into a 15x15 um MIM (~0.4 pF), which also holds gk
* quiet. The keeper's channel charge must reach mk through 20 um channels: with a 1 ns edge the model
* drove mk to -30 V, with this one mk dips to about 2 V
XMB2p gk k1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMB2n gk k1 vfh  vfh  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCg  gk vfh sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* keeper, 0.9 to 2.1 Mohm at VSG = VDDH - VFH over the corners: holds out within 50 mV against MN's
* 8.7 nA of leakage at ff, 85 C (design review Y5); off in transmit. Two of 0.42 x 20 um in series
* make the 0.42 x 40 um: the kit's models end at L = 20 um
XMK1 out gk mk   vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMK2 mk  gk vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* hand-over shifter and buffer, from the hand-over command's translator (ar, abr); wakes off
Xshifth ar abr qh qbh vddh vfh vss mantx_hs_shift
XMH1p h1 qh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=4.5 as=4.5 pd=19 ps=19
XMH1n h1 qh vfh  vfh  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMH2p gh h1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* hand-over turn-on over 0.3 to 0.6 us into a 15x15 um MIM (~0.4 pF): in reset it charges the output from
* wherever the reset left it, and a 1 ns turn-on drew 6.4 mA from VDDH at ff, 0 C. Nothing needs it
* sooner: in the restore MP holds the output for 1 us before the hand-over
XMH2n gh h1 vfh  vfh  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCh  gh vfh sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* hand-over PMOS: holds out at VDDH from the restore until the x restore ends, and in reset. MP's gate
* puts about 0.5 pC on out as MP turns off (22 mV at tt), which the keeper alone lets settle over 30 us
* while the receiver listens. 4 um (about 1.5 kohm) settles out in 100 ns and leaves 3 mV as it turns
* off
XMH out gh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
.ends mantx_keep
