* static: whole driver held high, then held low, in one transient; the ten static current rows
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

* controls: hs_on rises at 20 ns (output held high until 4 us); hs_on falls at 4 us and ls_on rises
* 10 ns later (output held low until 7.99 us); then the receive sequence: hs_on at 8 us, keep and
* restore at 8.1 us, restore and hs_on low at 9.1 us, rx_on at 9.12 us (the receive hold to the end).
* The state is set by the inputs, never by an operating point. Windows (at least 1 us, starting at
* least 2 us after the last edge): high 2.5 to 3.9 us, low 6.5 to 7.9 us, receive 11.2 to 12.6 us.
Vhs  hs_s 0 pwl(0 0 20n 0 20.2n {vdd} 4u {vdd} 4.0002u 0 8u 0 8.0002u {vdd} 9.1u {vdd} 9.1002u 0)
Rhs  hs_s hs_on 200
Vls  ls_s 0 pwl(0 0 4.01u 0 4.0102u {vdd} 7.99u {vdd} 7.9902u 0)
Rls  ls_s ls_on 200
Vkeep keep_s 0 pwl(0 0 8.1u 0 8.1002u {vdd})
Rkeep keep_s keep 200
Vrestore restore_s 0 pwl(0 0 8.1u 0 8.1002u {vdd} 9.1u {vdd} 9.1002u 0)
Rrestore restore_s restore 200
Vrx_on rx_on_s 0 pwl(0 0 9.12u 0 9.1202u {vdd})
Rrx_on rx_on_s rx_on 200
Vrxsup rxsup 0 {vdd}

* Start from the output at VDDH, where the sequencer's reset holds it, with the DC block's nodes at the
* top of their swing. With every control low the operating point would leave the output floating at
* mid-swing with those nodes at their wells (design notes, entries 43 and 49).
.ic v(out)={vddh}

Xdut hs_on ls_on keep restore rx_on out rx rx_bias vddh vfh vfl vl vdd 0 mantx_driver

* trtol=1, a seventh of ngspice's default, for the long steps
.option trtol=1
.control
set num_threads=1
* Up to 1 ns, with trtol=1 (above): this bench judges no stress, overlap or timing, only currents
* averaged over windows where nothing switches. Against a 0.1 ns step throughout, no current moved by
* more than 0.8% at ff (design notes, entry 52).
tran 20p 12.7u 0 1n
set filetype=binary
write static.raw hs_on ls_on keep restore rx_on out i(vvddh) i(vvl) i(vvfh) i(vvfl) i(vvdd)
.endc
.end
