* flip: translators, shifters and pre-drivers with their real loads; latch-flip and gate dead time rows
.include cells/mantx_hs_core.spice
.include cells/mantx_ls_core.spice
.include cells/mantx_driver.spice
.include cells/mantx_hs_shift.spice
.include cells/mantx_ls_shift.spice
.include cells/mantx_keep.spice
.include cells/mantx_rxsw.spice

* supplies and CMUT load
.include benches/rails.inc
.include benches/rx.inc
Xreceiver rx rx_bias rxsup bench_receiver
.include benches/rx_idle.inc

* controls: 1.8 V, 200 ps edges, through 200 ohm, 10 ns apart, two cycles
* Each side turns on and off twice, so that both gaps between the gates (high off to low on, low off to
* high on) are seen under mismatch. Each edge has one half-period (277.8 ns at 1.8 MHz) to complete.
Vhs  hs_s 0 pwl(0 0 20n 0 20.2n {vdd} 297.8n {vdd} 298n 0 595.6n 0 595.8n {vdd} 873.4n {vdd} 873.6n 0)
Rhs  hs_s hs_on 200
Vls  ls_s 0 pwl(0 0 307.8n 0 308n {vdd} 585.6n {vdd} 585.8n 0 883.4n 0 883.6n {vdd} 1161.2n {vdd} 1161.4n 0)
Rls  ls_s ls_on 200

Xdut hs_on ls_on keep restore rx_on out rx rx_bias vddh vfh vfl vl vdd 0 mantx_driver

.control
set num_threads=1
* 0.1 ns at most: gate and latch edges take a few tenths of a nanosecond
tran 10p 1440n 0 0.1n
set filetype=binary
write flip.raw hs_on ls_on vddh vfh vfl vl xdut.gp xdut.gn xdut.xhs.q xdut.xhs.qb xdut.xls.q xdut.xls.qb xdut.ah xdut.abh xdut.al xdut.abl
.endc
.end
