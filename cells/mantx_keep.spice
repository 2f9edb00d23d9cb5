* mantx_keep: receive-hold keeper and output hand-over
.subckt mantx_keep keep ar abr out dc ak vddh vfh vl vdd vss
* junctions: unshared diffusion 0.5 um long (ad = as = 0.5 W, pd = ps = 2 (W + 0.5))

* keeper translator and shifter; the shifter wakes off (q high), so the keeper is off after power-up.
* ak, low without the core, is also a port: NOT ak gates the receive path's clamp (mantx_rxsw)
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

* DC-block switch: joins the DC block's top plate dc to out while keep is high (restore, gap and
* receive) and keeps the block off the output while pulses run. Open, the block holds what its restore
* set, and each node leaks only toward the level that the restore gives it (n1 to VFL, n2 to VL, dc to
* VDDH), whatever the output does and however long it rests. 400 um: its channel noise sits in the
* echo's path, and 100 um added 4.1 nV/rtHz to rx_noise at tt (referred to the echo; the row allows 8)
XMDS out gs dc vddh sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=40 ad=5 as=5 pd=21 ps=21
* its gate, NOT k1: VFH with keep high, VDDH with keep low; about 0.9 pF. The output's rising edges
* lift gs above VDDH through the switch's overlap: with an 8 um MGSp it reached 0.13 V over VDDH at ff,
* 3.596 V on MGSp
XMGSp gs k1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
XMGSn gs k1 vfh  vfh  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
* dc held at VDDH while the switch is open (gate k1, at VFH with keep low)
XMDH dc k1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends mantx_keep
