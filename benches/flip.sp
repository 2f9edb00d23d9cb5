* flip: translators and both shifters with their pre-drivers and real loads (output stage and CMUT),
* one control edge each way on each side; the latch-flip row (40 mismatch samples at ss_cold)
.include cells/mantx_hs_core.spice
.include cells/mantx_driver.spice

* supplies and CMUT load (specification, "Supplies in benches" and "Load")
.include benches/rails.inc

* controls (specification, "Controls"): 1.8 V, 200 ps edges, through 200 ohm, 10 ns non-overlap.
* hs_on rises at 20 ns (high side on) and falls at 297.8 ns (off); ls_on rises at 307.8 ns (low side
* on) and falls at 585.6 ns (off). Each edge has one half-period (277.8 ns at 1.8 MHz) to complete.
Vhs  hs_s 0 pwl(0 0 20n 0 20.2n {vdd} 297.8n {vdd} 298n 0)
Rhs  hs_s hs_on 200
Vls  ls_s 0 pwl(0 0 307.8n 0 308n {vdd} 585.6n {vdd} 585.8n 0)
Rls  ls_s ls_on 200

Xdut hs_on ls_on out vddh vfh vfl vl vdd 0 mantx_driver

.control
set num_threads=1
tran 20p 880n 0 1n
set filetype=binary
write flip.raw
.endc
.end
