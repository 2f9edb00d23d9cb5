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

* step grids: ngspice lands a step on every corner of these pulse trains, one each 0.18 ns, so no step
* exceeds 0.1 ns from 2 ns before each control edge to 30 ns after it (design review L2); elsewhere the
* step is up to 2 ns, shortened by the tighter truncation-error tolerance (trtol, below) wherever a
* latch or a gate moves. Each grid sits half a step off the controls' corners. Against a 0.1 ns step
* throughout, no figure moved by more than 0.7% in mismatch samples 1 and 2 at ss_cold (design notes,
* entry 52).
Vgrid1 grid1 0 pulse(0 1 17.95n 0.18n 0.18n 0.18n 0.72n 45)
Rgrid1 grid1 0 1k
Vgrid2 grid2 0 pulse(0 1 295.75n 0.18n 0.18n 0.18n 0.72n 59)
Rgrid2 grid2 0 1k
Vgrid3 grid3 0 pulse(0 1 583.55n 0.18n 0.18n 0.18n 0.72n 59)
Rgrid3 grid3 0 1k
Vgrid4 grid4 0 pulse(0 1 871.35n 0.18n 0.18n 0.18n 0.72n 59)
Rgrid4 grid4 0 1k
Vgrid5 grid5 0 pulse(0 1 1159.15n 0.18n 0.18n 0.18n 0.72n 45)
Rgrid5 grid5 0 1k

Xdut hs_on ls_on keep restore rx_on out rx rx_bias vddh vfh vfl vl vdd 0 mantx_driver

* trtol=1, a seventh of ngspice's default, for the long steps between the grids
.option trtol=1
.control
set num_threads=1
tran 10p 1440n 0 2n
set filetype=binary
write flip.raw hs_on ls_on vddh vfh vfl vl xdut.gp xdut.gn xdut.xhs.q xdut.xhs.qb xdut.xls.q xdut.xls.qb xdut.ah xdut.abh xdut.al xdut.abl
.endc
.end
