* mantx_driver: CMUT transmit driver, top level
.subckt mantx_driver hs_on ls_on out vddh vfh vfl vl vdd vss

* translators, shifters and pre-drivers
Xxlath hs_on ah abh vdd vl vss vss mantx_xlat
Xxlatl ls_on al abl vdd vl vss hold mantx_xlat
Xhs    ah abh gp vddh vfh vss mantx_hs_core
Xls    al abl gn vfl vl vss mantx_ls_core

* output stage; the VL switch keeps MN's source apart from VL until VDDH is up, and holds the low side
* off meanwhile
Xsw    vls vfh vl vss hold mantx_vlsw
Xout   gp gn out vddh vls mantx_out

* decoupling: 11 x (30 x 30 um) MIM, about 20 pF per floating domain: keeps each 10 ohm-fed rail
* within ~100 mV for the ~1.8 pC of one latch flip and one gate swing
XCdh vddh vfh sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
XCdl vfl  vl  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11

* estimated wire loads, not devices (about 200 um of metal 2 from each translator to its shifter, 100 um on gates)
Cw_ah  ah  vss 20f
Cw_abh abh vss 20f
Cw_al  al  vss 20f
Cw_abl abl vss 20f
Cw_gp  gp  vfh 30f
Cw_gn  gn  vl  30f
.ends mantx_driver
