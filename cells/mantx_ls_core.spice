* mantx_ls_core: low-side shifter and its pre-driver
.subckt mantx_ls_core a ab gn vfl vl vss hold
Xshift a ab q qb vfl vl vss hold mantx_ls_shift
Xdrv   q gn vfl vl mantx_ls_drv
.ends mantx_ls_core
