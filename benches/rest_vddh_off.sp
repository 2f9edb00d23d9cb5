* rest_vddh_off: VDDH switched off for 1 s in transmit with VL and the core up, then the receive sequence
.include cells/mantx_hs_core.spice
.include cells/mantx_ls_core.spice
.include cells/mantx_driver.spice
.include cells/mantx_hs_shift.spice
.include cells/mantx_ls_shift.spice
.include cells/mantx_keep.spice
.include cells/mantx_rxsw.spice

* Run outside CI (make rest-1s). The operating point is transmit with the output at VDDH (hs_on high,
* the other controls low). VDDH falls over 1-11 us with VFH in proportion (its floating swing scales
* with VDDH, as the datasheet asks), stays off for 1 s and returns over 10 us. 2 us after VDDH is back,
* the sequencer's receive sequence from hs_on (doc/sequencer.md, rule 9): restore and keep rise, 1 us
* later restore and hs_on fall, and rx_on rises 20 ns after that
.param toff=1 tb={toff+11u} tr={tb+2u}
* the run ends 2.6 us after tr (tran takes no parameters): 1.0000156 s
Vvddh vddh_s 0 pwl(0 {vddh} 1u {vddh} 11u 0 {toff+1u} 0 {tb} {vddh})
Rvddh vddh_s vddh 1 noisy=0
Vvfh  vddh_s vfh_s pwl(0 {vfloat} 1u {vfloat} 11u 0 {toff+1u} 0 {tb} {vfloat})
Rvfh  vfh_s  vfh 10 noisy=0
Vvl   vl_s   0 {vl}
Rvl   vl_s   vl 1 noisy=0
Vvfl  vfl_s  vl_s {vfloat}
Rvfl  vfl_s  vfl 10 noisy=0
Vvdd  vdd_s  0 {vdd}
Rvdd  vdd_s  vdd 1 noisy=0
C0  out 0 12p
Rm  out cm1 29.5k
Lm  cm1 cm2 2.606m
Cm  cm2 0 3p
Vrxsup rxsup 0 {vdd}
.include benches/rx.inc
Xreceiver rx rx_bias rxsup bench_receiver

* controls: 1.8 V (the core), 200 ps edges, through 200 ohm
Vhs hs_s 0 pwl(0 {vdd} {tr+1000.1n} {vdd} {tr+1000.3n} 0)
Vls ls_s 0 0
Vkeep keep_s 0 pwl(0 0 {tr+0.1n} 0 {tr+0.3n} {vdd})
Vrestore restore_s 0 pwl(0 0 {tr+0.1n} 0 {tr+0.3n} {vdd} {tr+1000.1n} {vdd} {tr+1000.3n} 0)
Vrx_on rx_on_s 0 pwl(0 0 {tr+1020.1n} 0 {tr+1020.3n} {vdd})
Rhs hs_s hs_on 200
Rls ls_s ls_on 200
Rkeep keep_s keep 200
Rrestore restore_s restore 200
Rrx_on rx_on_s rx_on 200

* Step grids: no step over 0.5 ns while VDDH falls and returns, and none over 0.1 ns from 5 ns before the
* receive sequence to 1.6 us after it; in the hold the step grows as the leakage allows, up to 1 ms
Vgrid1 grid1 0 pulse(0 1 0.9u 0.1n 0.1n 0.4n 1n 10500)
Rgrid1 grid1 0 1k
Vgrid2 grid2 0 pulse(0 1 {toff+0.9u} 0.1n 0.1n 0.4n 1n 10500)
Rgrid2 grid2 0 1k
Vgrid3 grid3 0 pulse(0 1 {tr-4.95n} 0.1n 0.1n 0.1n 0.4n 4000)
Rgrid3 grid3 0 1k

Xdut hs_on ls_on keep restore rx_on out rx rx_bias vddh vfh vfl vl vdd 0 mantx_driver

* transmit with the output high: the high side on, its hold released
.nodeset v(xdut.hold)=0 v(xdut.holdl)=0 v(xdut.ah)={vl} v(xdut.abh)=0 v(xdut.gp)={vddh-vfloat}
+ v(xdut.al)=0 v(xdut.abl)={vl} v(xdut.gn)={vl} v(out)={vddh}

.include build/driver_saves.inc
.save hs_on ls_on keep restore rx_on rx out vddh vl

.control
set num_threads=1
tran 20p 1.0000156 0 1m
set filetype=binary
write rest_vddh_off.raw
.endc
.end
