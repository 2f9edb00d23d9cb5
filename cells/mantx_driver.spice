* mantx_driver: the whole CMUT transmit driver (top level).
* hs_on and ls_on (core 1.8 V) pass through the translators into the two dynamic floating level shifters;
* their pre-drivers drive the output PMOS (VFH..VDDH gate) and NMOS (VL..VFL gate); the output stage
* pulls out to VDDH or VL. mantx_vlsw keeps MN's source apart from VL until VDDH is up.
* On-chip MIM decoupling on each floating domain; the capacitors named Cw_* are estimated wire loads on
* block-to-block nets (labelled estimates, not devices; they go once a block is drawn).
* Ports: hs_on ls_on out vddh vfh vfl vl vdd vss.
.subckt mantx_driver hs_on ls_on out vddh vfh vfl vl vdd vss
Xxlath hs_on ah abh vdd vl vss mantx_xlat
Xxlatl ls_on al abl vdd vl vss mantx_xlat
Xhs    ah abh gp vddh vfh vss mantx_hs_core
Xls    al abl ql qbl vfl vl vss mantx_ls_shift
Xlsdrv ql gn vfl vl mantx_ls_drv
Xsw    vls vfh vl vss mantx_vlsw
Xout   gp gn out vddh vls mantx_out
* decoupling: 11 x (30 x 30 um) MIM, about 20 pF per floating domain: keeps each 10 ohm-fed rail
* within ~100 mV for the ~1.8 pC of one latch flip and one gate swing
XCdh vddh vfh sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
XCdl vfl  vl  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
* estimated wire loads (about 200 um of metal 2 from each translator to its shifter, 100 um on gates)
Cw_ah  ah  vss 20f
Cw_abh abh vss 20f
Cw_al  al  vss 20f
Cw_abl abl vss 20f
Cw_gp  gp  vfh 30f
Cw_gn  gn  vl  30f
Cw_ql  ql  vl  5f
.ends mantx_driver
