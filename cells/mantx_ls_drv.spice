* mantx_ls_drv: low-side pre-driver, three tapered inverters in the floating domain VL..VFL.
* It reads the low shifter's q (nl2), the node that falls on the "on" edge (design review R2), and
* drives the output NMOS gate gn inverted: q falls -> gn rises to VFL -> MN on (odd stage count).
* The "on" path (PMOS, NMOS, PMOS) is sized up; the "off" path is covered by the dead time.
* Load: MN gate, 60 um x 0.5 um, about 0.18 pF with overlap and Miller; taper about 4 per stage.
* Drain/source areas: unshared diffusion 0.5 um long, ad = as = 0.5 W, pd = ps = 2 (W + 0.5).
* Ports: in (q, VL..VFL), gn (MN gate), vfl vl.
.subckt mantx_ls_drv in gn vfl vl
* stage 1: ~6 fF on the latch node
XMD1p n1 in vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XMD1n n1 in vl  vl  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* stage 2: ~20 fF input; NMOS 4 um pulls stage 3's ~60 fF on the on edge
XMD2n n2 n1 vl  vl  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMD2p n2 n1 vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
* stage 3: PMOS 20 um lifts 0.18 pF by 3.3 V in ~0.4 ns at ss (on edge); NMOS 8 um turns MN off
XMD3p gn n2 vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XMD3n gn n2 vl  vl  sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
.ends mantx_ls_drv
