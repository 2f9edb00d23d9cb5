* powerup_rx: power-up in order B, the park, the first hs_on and the receive sequence
.include cells/mantx_hs_core.spice
.include cells/mantx_ls_core.spice
.include cells/mantx_driver.spice
.include cells/mantx_hs_shift.spice
.include cells/mantx_ls_shift.spice
.include cells/mantx_keep.spice
.include cells/mantx_rxsw.spice

* From every node at 0 V, VDDH and VL rise with their floating rails over 0-10 us and the core over
* 10-20 us (powerup.sp's order B, where the core comes last). restore follows the core until the first
* hs_on (the sequencer's park), 1 us after the core is up; in that hs_on's 8th cycle restore and keep
* rise (doc/sequencer.md, rules 5, 7 and 9), 1 us later restore and hs_on fall, and rx_on rises 20 ns
* after that: the first restore after power-up
.param tc=10u th={tc+11u} tr={th+70n}
* the run ends 2.6 us after tr (tran takes no parameters): 23.7 us
Vvddh vddh_s 0 pwl(0 0 10u {vddh})
Rvddh vddh_s vddh 1 noisy=0
Vvfh  vddh_s vfh_s pwl(0 0 10u {vfloat})
Rvfh  vfh_s  vfh 10 noisy=0
Vvl   vl_s   0 pwl(0 0 10u {vl})
Rvl   vl_s   vl 1 noisy=0
Vvfl  vfl_s  vl_s pwl(0 0 10u {vfloat})
Rvfl  vfl_s  vfl 10 noisy=0
Vvdd  vdd_s  0 pwl(0 0 {tc} 0 {tc+10u} {vdd})
Rvdd  vdd_s  vdd 1 noisy=0
C0  out 0 12p
Rm  out cm1 29.5k
Lm  cm1 cm2 2.606m
Cm  cm2 0 3p
Vrxsup rxsup 0 pwl(0 0 {tc} 0 {tc+10u} {vdd})
.include benches/rx.inc
Xreceiver rx rx_bias rxsup bench_receiver

* controls: 1.8 V (the core), 200 ps edges, through 200 ohm
Vhs hs_s 0 pwl(0 0 {th+0.1n} 0 {th+0.3n} {vdd} {tr+1000.1n} {vdd} {tr+1000.3n} 0)
Vls ls_s 0 0
Vkeep keep_s 0 pwl(0 0 {tr+0.1n} 0 {tr+0.3n} {vdd})
Vrestore restore_s 0 pwl(0 0 {tc} 0 {tc+10u} {vdd} {th+0.1n} {vdd} {th+0.3n} 0 {tr+0.1n} 0
+ {tr+0.3n} {vdd} {tr+1000.1n} {vdd} {tr+1000.3n} 0)
Vrx_on rx_on_s 0 pwl(0 0 {tr+1020.1n} 0 {tr+1020.3n} {vdd})
Rhs hs_s hs_on 200
Rls ls_s ls_on 200
Rkeep keep_s keep 200
Rrestore restore_s restore 200
Rrx_on rx_on_s rx_on 200

* Steps: up to 5 ns through the ramps, as in powerup.sp; grids with a corner each 0.18 ns keep them
* to 0.1 ns from 5 ns before the first hs_on to 100 ns after keep and restore rise, and from 5 ns before
* restore and hs_on fall to 700 ns after rx_on rises (the hand-over latch flips 0.2 to 0.5 us after it).
* Against 1 ns ramp steps and one grid with a corner each 0.1 ns over the whole 1.8 us, no figure moved
* by more than 0.2% at ff and its crossing (design notes, entry 52).
Vgrid grid 0 pulse(0 1 {th-4.95n} 0.18n 0.18n 0.18n 0.72n 243)
Rgrid grid 0 1k
Vgrid2 grid2 0 pulse(0 1 {tr+995.05n} 0.18n 0.18n 0.18n 0.72n 1007)
Rgrid2 grid2 0 1k

Xdut hs_on ls_on keep restore rx_on out rx rx_bias vddh vfh vfl vl vdd 0 mantx_driver

.include build/driver_saves.inc
.save hs_on ls_on keep restore rx_on rx out vddh vl

* trtol=1, a seventh of ngspice's default, for the ramps' long steps (grids, above)
.option trtol=1
.control
set num_threads=1
tran 20p 23.7u 0 5n uic
set filetype=binary
write powerup_rx.raw
.endc
.end
