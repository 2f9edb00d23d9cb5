* mantx_driver: CMUT transmit driver, top level
.subckt mantx_driver hs_on ls_on keep restore rx_on out rx rx_bias vddh vfh vfl vl vdd vss

* translators, shifters and pre-drivers
Xxlath hs_on ah abh vdd vl vss vss mantx_xlat
Xxlatl ls_on al abl vdd vl vss holdl mantx_xlat
Xhs    ah abh gp vddh vfh vss mantx_hs_core
Xls    al abl gn vfl vl vss holdl mantx_ls_core

* output stage; the VL switch keeps MN's source apart from VL until VDDH is up, and holds the low side
* off meanwhile and until the high side's translator output ah has risen
Xsw    vlsw vfh vl vss hold ahs mantx_vlsw
Xout   gp gn outs vddh vls mantx_out

* receive path: MP is off in the receive hold, where the keeper holds out at VDDH at high impedance; the
* receiver takes the echo through the keeper cell's DC-block switch (dc joined to out while keep is
* high), the DC block and the series switch. ar and abr, the hand-over command
* in VL, hold out through the keeper cell's hand-over PMOS from the restore until the restore of x ends,
* and in reset, where restore alone is high
Xkeep  keep ar abr out dcs ak vddh vfh vl vdd vss mantx_keep
Xrx    dc rx rx_bias keep restore rx_on ar abr ak vfl vl vdd vss mantx_rxsw

* decoupling, 30 x 30 um MIMs, about 1.8 pF each: keeps each 10 ohm-fed rail within ~100 mV for the
* ~1.8 pC of one latch flip and one gate swing. The high domain has 13 (23.4 pF): with four channels'
* rising edges together on shared feeds its swing dipped 96.7 mV at ff with 11 (array bench)
XCdh vddh vfh sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=13
XCdl vfl  vl  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11

* estimated wire loads, not devices (about 200 um of metal 2 from each translator to its shifter, 100 um on gates)
Cw_ah  ah  vss 20f
Cw_abh abh vss 20f
Cw_al  al  vss 20f
Cw_abl abl vss 20f
Cw_gp  gp  vfh 30f
Cw_gn  gn  vl  30f

* estimated routes between the blocks' pins (design review F4), metal 2 at 0.125 ohm/sq and about
* 0.1 fF/um, metals 3 and 4 in parallel at 0.024 ohm/sq
* vls, MN's 25 to 28 mA: the VL switch's pin at the west end of its 97 um bus to the output stage's east
* edge, about 100 um of metals 3 and 4, 6 um wide
Rw_vls vlsw vls 0.4
Cw_vls vls  vss 60f
* hold, from the VL switch to the low-side translator and core: about 150 um of metal 2
Rw_hold hold holdl 60
Cw_hold holdl vss 15f
* ah on to the VL switch: about 150 um of metal 2
Rw_ahs ah ahs 60
Cw_ahs ahs vss 15f
* out, from the output stage's drains to the pin: about 50 um of metals 3 and 4, 6 um wide
Rw_out outs out 0.2
Cw_out out  vss 30f
* dc, from the keeper cell's DC-block switch to the DC block's top plates: about 100 um of metal 2,
* 4 um wide
Rw_dc dcs dc 3
Cw_dc dc  vss 10f
.ends mantx_driver
