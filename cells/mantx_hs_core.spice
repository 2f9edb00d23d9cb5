* mantx_hs_core: high-side shifter and its pre-driver
.subckt mantx_hs_core a ab gp vddh vfh vss
Xshift a ab q qb vddh vfh vss mantx_hs_shift
Xdrv   q gp vddh vfh mantx_hs_drv
.ends mantx_hs_core
