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

Xdut hs_on ls_on keep restore rx_on out rx rx_bias vddh vfh vfl vl vdd 0 mantx_driver

.control
set num_threads=1
* 0.1 ns at most (design review L2): a coarser step can skip a gate edge's peak
tran 20p 3000n 0 0.1n
set filetype=binary
write pulse.raw hs_on ls_on out vddh vl xdut.gp xdut.gn vddh_s vl_s vfh_s vfl_s vdd_s i(vvddh) i(vvl) i(vvfh) i(vvfl) i(vvdd)
.endc
.end
