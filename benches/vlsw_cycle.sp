* vlsw_cycle: VL switch alone, VDDH up, down and up again with VL and the core up
.include cells/mantx_out.spice
.include cells/mantx_xlat.spice

* supplies through 1 ohm: the core and VL rise first (order A), then VDDH rises 20-30 us, falls 40-50 us
* and rises again 55-65 us. VFH is VDDH less the floating swing, in proportion to VDDH, through 10 ohm
Vvdd  vdd_s  0 pwl(10n 0 10u {vdd})
Rvdd  vdd_s  vdd 1
Vvl   vl_s   0 pwl(10u 0 20u {vl})
Rvl   vl_s   vl 1
Vvddh vddh_s 0 pwl(20u 0 30u {vddh} 40u {vddh} 50u 0 55u 0 65u {vddh})
Rvddh vddh_s vddh 1
Vvfh  vddh_s vfh_s pwl(20u 0 30u {vfloat} 40u {vfloat} 50u 0 55u 0 65u {vfloat})
Rvfh  vfh_s  vfh 10

* ah, the high side's command as its translator gives it (0.6 ns edges, its output's 10-90% rise is
* 0.93 ns at tt, through 1 kohm): high 33-34 us, after the first close, and 52-72 us, from while the
* switch is open until after it has closed again
Vah ah_s 0 pwl(33u 0 33.0006u {vl} 34u {vl} 34.0006u 0 52u 0 52.0006u {vl} 72u {vl} 72.0006u 0)
Rah ah_s ah 1k

Xdut vls vfh vl 0 hold ah mantx_vlsw

* load on vls: the output stage as reset leaves it, MP off (gate at VDDH) and MN's gate at VL, so
* that vls carries MN's p-well and, through MN, the CMUT; MP's drain junction to VDDH is the path that
* the switch must open before VDDH falls below VL
Xout vddh vl out vddh vls mantx_out
C0  out 0 12p
Rm  out cm1 29.5k
Lm  cm1 cm2 2.606m
Cm  cm2 0 3p

* load on hold: the low-side translator, its control low, into 20 fF of wire on each output, and the
* low-side core's hold pull-down MH, its drain at nr1, which sits at 0 V with the latch off
Xxlat 0 al abl vdd vl 0 hold mantx_xlat
XMHl 0 hold 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
Cw_al  al  0 20f
Cw_abl abl 0 20f

* step grids: ngspice lands a step on every corner of these pulse trains, one each 0.18 ns, so no step
* exceeds 0.1 ns where
* hold falls (at ah's rise at 33 us, and as the switch closes, 63 to 65.5 us at every corner) or rises
* (the switch opening, 45.6 to 46.6 us): hold's edges release or hold the translator, whose output edges
* draw VL's peak current. Each grid sits half a step off the ramps' corners
Vgrid1 grid1 0 pulse(0 1 32.99005u 0.18n 0.18n 0.18n 0.72n 139)
Rgrid1 grid1 0 1k
Vgrid2 grid2 0 pulse(0 1 45.60005u 0.18n 0.18n 0.18n 0.72n 1389)
Rgrid2 grid2 0 1k
Vgrid3 grid3 0 pulse(0 1 62.90005u 0.18n 0.18n 0.18n 0.72n 3889)
Rgrid3 grid3 0 1k

.control
set num_threads=1
set filetype=binary
* start from all rails at 0 V; away from the grids nothing switches in under tens of nanoseconds, and
* ramps at 1 ns moved no figure against 0.5 ns at tt, ff and ss_cold
tran 0.5n 75u 0 1n uic
write vlsw_cycle.raw
.endc
.end
