* mantx_hs_drv: high-side pre-driver
.subckt mantx_hs_drv in gp vddh vfh
* junctions: unshared diffusion 0.5 um long (ad = as = 0.5 W, pd = ps = 2 (W + 0.5))
* Read q, the node that falls on the on edge (design review R2); gp follows it, taper about 6.

* stage 1: PMOS 9 um puts the trip well above the level where M3 holds q on the on edge, VFH + |Vtp|;
* it costs the off edge 0.25 ns at ss_cold and gives the on edge 0.2 ns
XMD1p n1 in vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=4.5 as=4.5 pd=19 ps=19
XMD1n n1 in vfh  vfh  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* stage 2 into MP's gate, about 0.45 pF: PMOS 24 um turns MP off fast; NMOS 4 um turns it on slowly on
* purpose, so that four channels' MP currents ramp into a shared VDDH feed (array bench at ff: with 16 um
* a held channel's output lagged its VDDH by 60 mV, 40 mV with 4 um)
XMD2n gp n1 vfh  vfh  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMD2p gp n1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=12 as=12 pd=49 ps=49
.ends mantx_hs_drv
