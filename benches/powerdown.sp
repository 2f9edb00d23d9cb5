* powerdown: supplies removed in the reverse of order A; VDDH removed and restored with VL up
.include cells/mantx_hs_core.spice
.include cells/mantx_driver.spice

* ramps: 10 us each, every floating rail in proportion to its reference rail, as in powerup.sp
* Both runs first power up in order A (core 0-10 us, VL 10-20 us, VDDH 20-30 us) with the controls low,
* then hold the output at VDDH in receive (hs_on high from 35 us) while the supplies move.
* Run a: VDDH with VFH down 40-50 us, VL with VFL 50-60 us, then the core 60-70 us.
* Run b: VDDH with VFH down 40-50 us and up again 55-65 us, VL and the core up; one transmit pulse at
* 51 us, while VDDH is missing (design review X1), and one at 70 us.
* A time of 1 s is never reached: it parks a ramp or a pulse beyond the run.
.param thdown=40u thup=1 tldown=50u tcdown=60u tdark=1 tpulse=1

* start each ramp at its first corner: a point at t = 0 would repeat order A's core start
Vvddh vddh_s 0 pwl(20u 0 30u {vddh} {thdown} {vddh} {thdown+10u} 0 {thup} 0 {thup+10u} {vddh})
Rvddh vddh_s vddh 1
Vvfh  vddh_s vfh_s pwl(20u 0 30u {vfloat} {thdown} {vfloat} {thdown+10u} 0 {thup} 0 {thup+10u} {vfloat})
Rvfh  vfh_s  vfh 10
Vvl   vl_s   0 pwl(10u 0 20u {vl} {tldown} {vl} {tldown+10u} 0)
Rvl   vl_s   vl 1
Vvfl  vfl_s  vl_s pwl(10u 0 20u {vfloat} {tldown} {vfloat} {tldown+10u} 0)
Rvfl  vfl_s  vfl 10
Vvdd  vdd_s  0 pwl(0 0 10u {vdd} {tcdown} {vdd} {tcdown+10u} 0)
Rvdd  vdd_s  vdd 1

* controls through 200 ohm: hs_on rises at 35 us and follows the core down; run b's transmit pulses
* have 10 ns of non-overlap and 257.6 ns of ls_on
Vhs0 hs_a 0    pwl(35u 0 35.0002u {vdd} {tcdown} {vdd} {tcdown+10u} 0)
Vhs1 hs_b hs_a pwl({tdark} 0 {tdark+0.2n} {-vdd} {tdark+277.6n} {-vdd} {tdark+277.8n} 0)
Vhs2 hs_s hs_b pwl({tpulse} 0 {tpulse+0.2n} {-vdd} {tpulse+277.6n} {-vdd} {tpulse+277.8n} 0)
Rhs  hs_s hs_on 200
Vls0 ls_a 0    pwl({tdark+10n} 0 {tdark+10.2n} {vdd} {tdark+267.6n} {vdd} {tdark+267.8n} 0)
Vls1 ls_s ls_a pwl({tpulse+10n} 0 {tpulse+10.2n} {vdd} {tpulse+267.6n} {vdd} {tpulse+267.8n} 0)
Rls  ls_s ls_on 200

* step grids: ngspice lands a step on every corner of these pulse trains, so over each control edge
* (100 ns from 10 ns before it) no step exceeds 0.1 ns; elsewhere the ramps step up to 0.5 ns. Each grid
* sits half a step off the controls' corners: two breakpoints femtoseconds apart stop ngspice (timestep
* too small at 70 us with a 0.25 ns ramp step)
Vgrid1 grid1 0 pulse(0 1 34.98995u 0.1n 0.1n 0.1n 0.4n 250)
Rgrid1 grid1 0 1k
Vgrid2 grid2 0 pulse(0 1 {tpulse-10.05n} 0.1n 0.1n 0.1n 0.4n 250)
Rgrid2 grid2 0 1k
Vgrid3 grid3 0 pulse(0 1 {tpulse+267.55n} 0.1n 0.1n 0.1n 0.4n 250)
Rgrid3 grid3 0 1k
Vgrid4 grid4 0 pulse(0 1 {tdark-10.05n} 0.1n 0.1n 0.1n 0.4n 750)
Rgrid4 grid4 0 1k

Xdut hs_on ls_on out vddh vfh vfl vl vdd 0 mantx_driver

* CMUT, Butterworth-Van Dyke ("Load")
C0  out 0 12p
Rm  out cm1 29.5k
Lm  cm1 cm2 2.606m
Cm  cm2 0 3p

.control
set num_threads=1
set filetype=binary
* start from all rails at 0 V (uic: no operating point, every node at 0)
tran 0.5n 72u 0 0.5n uic
write powerdown_a.raw
alterparam thup=55u
alterparam tldown=1
alterparam tcdown=1
alterparam tdark=51u
alterparam tpulse=70u
reset
tran 0.5n 71u 0 0.5n uic
write powerdown_b.raw
.endc
.end
