* mantx_rxsw: receive DC block, restore, clamp and series switch
.subckt mantx_rxsw dc rx rx_bias keep restore rx_on ar abr ak vfl vl vdd vss
* junctions: unshared diffusion 0.5 um long (ad = as = 0.5 W, pd = ps = 2 (W + 0.5))

* restore command xr: the restore, then on from its end until 170 to 470 ns after rx_on (ff at 0 C to
* ss: the long NMOS's delay below), so that the series switch's channel charge at rx_on (15 mV on x
* and rx) goes to rx_bias. xrb = NOR(restore, keep AND rxdb); minimum core gates
XMAn1 xrb restore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMAn2 xrb keep xa vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMAn3 xa rxdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMAp1 xap restore vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMAp2 xrb keep xap vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMAp3 xrb rxdb xap vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMXn xr xrb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMXp xr xrb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* rx_on delayed: a 0.42 x 20 um NMOS discharges a 10x10 um MIM (~0.2 pF) to the gate's threshold;
* rxdb rises at once when rx_on falls
XMDn rxdb rx_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMDp rxdb rx_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XCD  rxdb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* restore devices' command xd = keep AND xr. restore alone (the sequencer's park, from reset to the first
* hs_on) turns on the keeper cell's hand-over PMOS through xr and leaves these devices off; with keep
* low the keeper cell's DC-block switch keeps the block off the output. Minimum core gates
XMDn1 xdb keep xm  vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMDn2 xm  xr   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMDp1 xdb keep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMDp2 xdb xr   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMDXn xd xdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMDXp xd xdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* translators: xr for the hand-over (ar, abr), xd for the restore devices (rd, rdb)
Xxlatr xr ar abr vdd vl vss vss mantx_xlat
Xxlatd xd rd rdb vdd vl vss vss mantx_xlat
Xxlats rx_on sa sab vdd vl vss vss mantx_xlat

* DC block: three MIMs in series, 12 x 30x30 um (~22 pF) each, its top plate dc joined to out by the
* keeper cell's DC-block switch while keep is high. No kit capacitor takes the 9.5 V from dc to x: the
* MIM models hold to 5.0 V. Sized for rx_gain against about 1 pF at x and rx (switch,
* clamp, receiver): 0.87 at ff, where 9 MIMs each gave 0.84
XC1 dc  n1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12
XC2 n1  n2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12
XC3 n2  x  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12

* n1 restore to VFL, the top of its swing (design review Y1): PMOS with source and n-well at VFL,
* gated between VL and VFL by a low-side shifter that wakes off
Xshr rd rdb qr qbr vfl vl vss vss mantx_ls_shift
XMG1p r1 qr vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XMG1n r1 qr vl  vl  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMG2p gr r1 vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMG2n gr r1 vl  vl  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMR1 n1 gr vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* n2 restore to VL, 20 um: x's restore lifts n2 through C3, and a weaker device let |VGS| pass VL.
* Its gate comes from rd through an inverter, so that it is off while the core is missing (rdb is low
* then; design notes, entry 46)
XMR2In n2g rd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMR2Ip n2g rd vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMR2 n2 n2g vl vl sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

* x restore to the receiver's bias (design review Y2): about 4.5 kohm, x settles against C3 in
* 0.5 us of the 1 us restore
XMR3 x rd rx_bias vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* clamp to VSS while keep is low (the block off the output), and while the core is missing: its gate
* is NOT ak, keep translated to VL in the keeper cell, whose translator holds ak low without the core.
* Gated from the core, the clamp was off through power-up in order B: x rose with VDDH, and was pulled
* back to VSS once the core came, which left n1 1.4 V and n2 1.9 V below their levels; the first
* restore into receive then lifted dc and out 0.17 V over VDDH through the DC-block switch at ff,
* 3.628 V on it. 100 um, sized while the output's edges still reached x (design notes, entry 46); a
* wider clamp leaks more into the receiver at 85 C (2.7 nA for 200 um at ff)
XMCIn cg ak vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMCIp cg ak vl  vl  sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XMC x cg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=10 ad=5 as=5 pd=21 ps=21

* series switch, 100 um (about 25 ohm): its channel noise at rx, referred to the echo, stays near
* 3 nV/rtHz, against the 8 of rx_noise
XMS x sa rx vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=10 ad=5 as=5 pd=21 ps=21

* rx held at rx_bias while the series switch is open, so that each receive starts with rx at its bias,
* whatever the switch's turn-off left there (design notes, entry 46)
XMRX rx sab rx_bias vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends mantx_rxsw
