* rxac: receive gain and noise at 1.8 MHz in the receive hold
.include cells/mantx_hs_core.spice
.include cells/mantx_ls_core.spice
.include cells/mantx_driver.spice
.include cells/mantx_hs_shift.spice
.include cells/mantx_ls_shift.spice
.include cells/mantx_keep.spice
.include cells/mantx_rxsw.spice

* supplies as in rails.inc, noiseless
Vvddh vddh_s 0 {vddh}
Rvddh vddh_s vddh 1 noisy=0
Vvl   vl_s   0 {vl}
Rvl   vl_s   vl 1 noisy=0
Vvdd  vdd_s  0 {vdd}
Rvdd  vdd_s  vdd 1 noisy=0
Vvfh  vddh_s vfh_s {vfloat}
Rvfh  vfh_s  vfh 10 noisy=0
Vvfl  vfl_s  vl_s {vfloat}
Rvfl  vfl_s  vfl 10 noisy=0

* CMUT with the echo in series with its motional branch; Rm noiseless
C0    out 0 12p
Rm    out cm1 29.5k noisy=0
Lm    cm1 cm2 2.606m
Cm    cm2 echo 3p
Vecho echo 0 dc 0 ac 1

* receiver
Vrxsup rxsup 0 {vdd}
.include benches/rx.inc
Xreceiver rx rx_bias rxsup bench_receiver

* receive hold, set by the inputs at the operating point: hs_on, ls_on and restore low, keep and
* rx_on high, through noiseless 200 ohm
Vhs      hs_s 0 0
Rhs      hs_s hs_on 200 noisy=0
Vls      ls_s 0 0
Rls      ls_s ls_on 200 noisy=0
Vrestore restore_s 0 0
Rrestore restore_s restore 200 noisy=0
Vkeep    keep_s 0 {vdd}
Rkeep    keep_s keep 200 noisy=0
Vrx_on   rx_on_s 0 {vdd}
Rrx_on   rx_on_s rx_on 200 noisy=0

Xdut hs_on ls_on keep restore rx_on out rx rx_bias vddh vfh vfl vl vdd 0 mantx_driver

.control
set num_threads=1
* KLU breaks .noise: the default sparse solver is kept
set filetype=binary
op
write rxac_op.raw all

* echo to rx and out
ac lin 1 1.8meg 1.8meg
write rxac_gain.raw v(rx) v(out) v(echo)

* noise at rx, each device's contribution in V^2/Hz
set sqrnoise
noise v(rx) vecho lin 1 1.8meg 1.8meg 1
setplot noise1
write rxac_noise.raw all
.endc
* probes for a device whose noise comes out negative or nan (generated; its .control runs next)
.include build/rx_probes.inc
.end
