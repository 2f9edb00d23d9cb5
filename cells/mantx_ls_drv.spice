* mantx_ls_drv: low-side pre-driver
.subckt mantx_ls_drv in gn vfl vl
* junctions: unshared diffusion 0.5 um long (ad = as = 0.5 W, pd = ps = 2 (W + 0.5))
* Read q, the node that falls on the on edge (design review R2); three stages invert it into gn, taper about 4.

* stage 1: PMOS 6 um puts the trip well above the level where M3 holds q on the on edge, VL + |Vtp|;
* with 3 um the on edge waited 0.55 ns longer at ss_cold
XMD1p n1 in vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XMD1n n1 in vl  vl  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* stage 2: NMOS 4 um pulls stage 3's ~60 fF on the on edge
XMD2n n2 n1 vl  vl  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMD2p n2 n1 vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* stage 3 into MN's gate, about 0.18 pF: PMOS 20 um turns MN on in ~0.4 ns at ss, NMOS 8 um turns it off
XMD3p gn n2 vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XMD3n gn n2 vl  vl  sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
.ends mantx_ls_drv
