* mantx_hs_drv: high-side pre-driver, two tapered inverters in the floating domain VFH..VDDH.
* It reads the shifter's q (nl2), the node that falls on the "on" edge (design review R2), and drives the
* output PMOS gate gp with the same polarity: q falls -> gp falls to VFH -> MP on.
* The "on" path (first PMOS, second NMOS) is sized up; the "off" path is covered by the dead time.
* Load: MP gate, 150 um x 0.5 um, about 0.45 pF with overlap and Miller; taper about 6 per stage.
* Drain/source areas: unshared diffusion 0.5 um long, ad = as = 0.5 W, pd = ps = 2 (W + 0.5).
* Ports: in (q, VFH..VDDH), gp (MP gate), vddh vfh.
.subckt mantx_hs_drv in gp vddh vfh
* stage 1: ~15 fF on the latch node; PMOS 6 um charges stage 2's ~80 fF in ~0.3 ns at ss
XMD1p n1 in vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=4.5 as=4.5 pd=19 ps=19
XMD1n n1 in vfh  vfh  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* stage 2: NMOS 16 um pulls 0.45 pF by 3.3 V in ~0.5 ns at ss (on edge); PMOS 24 um for the off edge
XMD2n gp n1 vfh  vfh  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
XMD2p gp n1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=12 as=12 pd=49 ps=49
.ends mantx_hs_drv
