* model gates: control to output gate, each side, on and off edges, output held at mid-swing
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

* Hold the output at mid-swing through 1 ohm, so that each gate moves as it does before the output
* slews; the CMUT of rails.inc hangs on the holding source and does nothing here.
Vhold hold 0 {(vddh+vl)/2}
Rhold hold out 1

* controls as in the pulse bench: hs_on rises at 20 ns; from 200 ns, three transmit pulses at 1.8 MHz
Vhs0 hs_a 0    pulse(0 {vdd} 20n 0.2n 0.2n 10u 20u)
Vhs1 hs_s hs_a pulse(0 {-vdd} 200n 0.2n 0.2n 277.6n 555.6n 3)
Rhs  hs_s hs_on 200
Vls  ls_s 0    pulse(0 {vdd} 210n 0.2n 0.2n 257.6n 555.6n 3)
Rls  ls_s ls_on 200

Xdut hs_on ls_on keep restore rx_on out rx rx_bias vddh vfh vfl vl vdd 0 mantx_driver

.control
set num_threads=1
save hs_on ls_on xdut.gp xdut.gn vddh vfh vfl vl out
tran 20p 1900n 0 0.02n
set filetype=binary
write gates.raw
.endc
.end
