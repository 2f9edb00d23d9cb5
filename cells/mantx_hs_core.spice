* mantx_hs_core: high-side shifter and its pre-driver, the unit that is drawn.
* Ports: a ab (0/VL from the high-side translator), gp (output PMOS gate), vddh vfh vss.
.subckt mantx_hs_core a ab gp vddh vfh vss
Xshift a ab q qb vddh vfh vss mantx_hs_shift
Xdrv   q gp vddh vfh mantx_hs_drv
* estimated wire load on the latch node to the pre-driver (about 50 um of metal 1); goes once drawn
Cw_q q vfh 5f
.ends mantx_hs_core
