* rxhold: the output against VDDH in the receive hold, at the operating point
.include cells/mantx_hs_core.spice
.include cells/mantx_ls_core.spice
.include cells/mantx_driver.spice
.include cells/mantx_hs_shift.spice
.include cells/mantx_ls_shift.spice
.include cells/mantx_keep.spice
.include cells/mantx_rxsw.spice

* supplies and CMUT load
.include benches/rails.inc

* receiver
Vrxsup rxsup 0 {vdd}
.include benches/rx.inc
Xreceiver rx rx_bias rxsup bench_receiver

* receive hold, set by the inputs: hs_on, ls_on and restore low, keep and rx_on high, through 200 ohm.
* An operating point, not a transient: with MN's leakage the keeper settles the output over about
* 180 us at ff, which a transient of 10 us would read as held (design review Y5)
Vhs      hs_s 0 0
Rhs      hs_s hs_on 200
Vls      ls_s 0 0
Rls      ls_s ls_on 200
Vrestore restore_s 0 0
Rrestore restore_s restore 200
Vkeep    keep_s 0 {vdd}
Rkeep    keep_s keep 200
Vrx_on   rx_on_s 0 {vdd}
Rrx_on   rx_on_s rx_on 200

Xdut hs_on ls_on keep restore rx_on out rx rx_bias vddh vfh vfl vl vdd 0 mantx_driver

.control
set num_threads=1
op
set filetype=binary
write rxhold.raw out vddh vfh xdut.gp xdut.xkeep.gk
.endc
.end
