* powerup: start-up in both orders with the controls low, then hs_on raised
.include cells/mantx_hs_core.spice
.include cells/mantx_driver.spice

* ramps: each supply rises linearly over 10 us; each floating rail ramps
* with its own reference rail (its 3.3 V rises in proportion, never ahead of the reference).
* Order A: core 0-10 us, then VL with VFL 10-20 us, then VDDH with VFH 22-32 us.
* Order B: VDDH and VL with their floating rails 0-10 us, core 10-20 us.
* In order A ls_on pulses at 20.5 us, with VL and the core up and VDDH still missing (design review X1);
* order B parks that pulse at 1 s, beyond the run.
* The start times are parameters; the control block runs order A, then order B.
.param tcore=0 tlow=10u thigh=22u tdark=20.5u

* start each ramp at its first corner: a point at t = 0 ahead of a ramp from 0 repeats a time point
Vvddh vddh_s 0 pwl({thigh} 0 {thigh+10u} {vddh})
Rvddh vddh_s vddh 1
Vvl   vl_s   0 pwl({tlow} 0 {tlow+10u} {vl})
Rvl   vl_s   vl 1
Vvdd  vdd_s  0 pwl({tcore} 0 {tcore+10u} {vdd})
Rvdd  vdd_s  vdd 1
Vvfh  vddh_s vfh_s pwl({thigh} 0 {thigh+10u} {vfloat})
Rvfh  vfh_s  vfh 10
Vvfl  vfl_s  vl_s pwl({tlow} 0 {tlow+10u} {vfloat})
Rvfl  vfl_s  vfl 10

* controls: held low (a sequencer in reset; 0 V whether or not the core is up), through 200 ohm;
* hs_on rises at 35 us, after every supply is up in both orders; ls_on pulses once for 257.6 ns
Vhs  hs_s 0 pwl(0 0 35u 0 35.0002u {vdd})
Rhs  hs_s hs_on 200
Vls  ls_s 0 pwl({tdark} 0 {tdark+0.2n} {vdd} {tdark+257.6n} {vdd} {tdark+257.8n} 0)
Rls  ls_s ls_on 200

* step grids: ngspice lands a step on every corner of these pulse trains, so over hs_on's edge (100 ns
* from 10 ns before it) and ls_on's pulse (280 ns) no step exceeds 0.1 ns; elsewhere the ramps step up
* to 0.5 ns. Each grid sits half a step off the control's corners: two breakpoints femtoseconds apart stop ngspice (timestep too small)
Vgrid grid 0 pulse(0 1 34.98995u 0.1n 0.1n 0.1n 0.4n 250)
Rgrid grid 0 1k
Vgrid2 grid2 0 pulse(0 1 {tdark-10.05n} 0.1n 0.1n 0.1n 0.4n 700)
Rgrid2 grid2 0 1k

Xdut hs_on ls_on out vddh vfh vfl vl vdd 0 mantx_driver

* CMUT, Butterworth-Van Dyke ("Load")
C0  out 0 12p
Rm  out cm1 29.5k
Lm  cm1 cm2 2.606m
Cm  cm2 0 3p

.control
set num_threads=1
* start from all rails at 0 V (uic: no operating point, every node at 0)
tran 0.5n 40u 0 0.5n uic
set filetype=binary
write powerup_a.raw
alterparam tcore=10u
alterparam tlow=0
alterparam thigh=0
alterparam tdark=1
reset
tran 0.5n 40u 0 0.5n uic
write powerup_b.raw
.endc
.end
