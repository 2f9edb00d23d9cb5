* noise: whole driver in the receive hold, .noise of the output at 1.8 MHz; the noise row
.include cells/mantx_hs_core.spice
.include cells/mantx_ls_core.spice
.include cells/mantx_driver.spice
.include cells/mantx_hs_shift.spice
.include cells/mantx_ls_shift.spice
.include cells/mantx_keep.spice
.include cells/mantx_rxsw.spice

* supplies and CMUT load: sources, their series
* resistors and the CMUT's Rm are noiseless (noisy=0 in rails.inc)
.include benches/rails.inc

* receiver, its supply noiseless
Vrxsup rxsup 0 {vdd}
.include benches/rx.inc
Xreceiver rx rx_bias rxsup bench_receiver

* receive hold, set by the inputs at the operating point: MP off, the keeper holding the output, the
* receiver switched in (keep and rx_on at the core level; hs_on, ls_on and restore at 0), through
* noiseless 200 ohm
Vhs      hs_s 0 0
Rhs      hs_s hs_on 200 noisy=0
Vls      ls_s 0 0 ac 1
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
* contributions in V^2/Hz, so that a negative one stays negative (mantx/noise.py)
set sqrnoise
op
* the noise input source only names a reference (vls carries the AC unit; it has no noise of its own);
* the last 1 keeps each device's contribution
noise v(out) vls lin 1 1.8meg 1.8meg 1
setplot noise1
write noise.raw all
.endc
* probes for a device whose noise comes out negative or nan (generated; its .control runs next)
.include build/noise_probes.inc
.end
