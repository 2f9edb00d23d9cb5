* pulse: whole driver pulsing at 1.8 MHz into the CMUT; delay, edge and power rows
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

* controls: 1.8 V (the core), 200 ps edges, through 200 ohm, 10 ns
* non-overlap. hs_on rises at 20 ns (output to VDDH); from 200 ns, five transmit pulses at 1.8 MHz
* (period 555.6 ns): hs_on low for 277.6 ns, ls_on high for 257.6 ns inside it.
Vhs0 hs_a 0    pulse(0 {vdd} 20n 0.2n 0.2n 10u 20u)
Vhs1 hs_s hs_a pulse(0 {-vdd} 200n 0.2n 0.2n 277.6n 555.6n 5)
Rhs  hs_s hs_on 200
Vls  ls_s 0    pulse(0 {vdd} 210n 0.2n 0.2n 257.6n 555.6n 5)
Rls  ls_s ls_on 200

* step grids: ngspice lands a step on every corner of these pulse trains, one each 0.18 ns, so no step
* exceeds 0.1 ns from 2 ns before each control edge (hs_on's first rise, then each pulse's pair of edges)
* to 30 ns after it (design review L2); elsewhere the step is up to 2 ns, shortened by the tighter
* truncation-error tolerance (trtol, below) wherever the output or a gate moves. Each grid sits half a
* step off the controls' corners. Against a 0.1 ns step throughout, no figure moved by more than 0.3%
* at ff, but power_vfl_mw in its last printed digit (design notes, entry 52).
Vgrid1 grid1 0 pulse(0 1 17.95n 0.18n 0.18n 0.18n 0.72n 45)
Rgrid1 grid1 0 1k
Vgrid2 grid2 0 pulse(0 1 197.95n 0.18n 0.18n 0.18n 0.72n 59)
Rgrid2 grid2 0 1k
Vgrid3 grid3 0 pulse(0 1 465.85n 0.18n 0.18n 0.18n 0.72n 59)
Rgrid3 grid3 0 1k
Vgrid4 grid4 0 pulse(0 1 753.65n 0.18n 0.18n 0.18n 0.72n 59)
Rgrid4 grid4 0 1k
Vgrid5 grid5 0 pulse(0 1 1021.45n 0.18n 0.18n 0.18n 0.72n 59)
Rgrid5 grid5 0 1k
Vgrid6 grid6 0 pulse(0 1 1309.25n 0.18n 0.18n 0.18n 0.72n 59)
Rgrid6 grid6 0 1k
Vgrid7 grid7 0 pulse(0 1 1577.05n 0.18n 0.18n 0.18n 0.72n 59)
Rgrid7 grid7 0 1k
Vgrid8 grid8 0 pulse(0 1 1864.85n 0.18n 0.18n 0.18n 0.72n 59)
Rgrid8 grid8 0 1k
Vgrid9 grid9 0 pulse(0 1 2132.65n 0.18n 0.18n 0.18n 0.72n 59)
Rgrid9 grid9 0 1k
Vgrid10 grid10 0 pulse(0 1 2420.45n 0.18n 0.18n 0.18n 0.72n 59)
Rgrid10 grid10 0 1k
Vgrid11 grid11 0 pulse(0 1 2688.25n 0.18n 0.18n 0.18n 0.72n 59)
Rgrid11 grid11 0 1k

Xdut hs_on ls_on keep restore rx_on out rx rx_bias vddh vfh vfl vl vdd 0 mantx_driver

* trtol=1, a seventh of ngspice's default, for the long steps between the grids
.option trtol=1
.control
set num_threads=1
tran 20p 3000n 0 2n
set filetype=binary
write pulse.raw hs_on ls_on out vddh vl xdut.gp xdut.gn vddh_s vl_s vfh_s vfl_s vdd_s i(vvddh) i(vvl) i(vvfh) i(vvfl) i(vvdd)
.endc
.end
