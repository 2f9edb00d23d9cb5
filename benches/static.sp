* static: whole driver held high, then held low, in one transient; the ten static current rows
.include cells/mantx_hs_core.spice
.include cells/mantx_ls_core.spice
.include cells/mantx_driver.spice

* supplies and CMUT load
.include benches/rails.inc

* controls: hs_on rises at 20 ns (output held high until 4 us); hs_on
* falls at 4 us and ls_on rises 10 ns later (output held low to the end). The state is set by the
* inputs, never by an operating point. Windows (at least 1 us,
* starting at least 2 us after the last edge): high 2.5 to 3.9 us, low 6.5 to 7.9 us.
Vhs  hs_s 0 pwl(0 0 20n 0 20.2n {vdd} 4u {vdd} 4.0002u 0)
Rhs  hs_s hs_on 200
Vls  ls_s 0 pwl(0 0 4.01u 0 4.0102u {vdd})
Rls  ls_s ls_on 200

Xdut hs_on ls_on out vddh vfh vfl vl vdd 0 mantx_driver

.control
set num_threads=1
* 0.1 ns at most (design review L2), as in the other transient benches
tran 20p 8u 0 0.1n
set filetype=binary
write static.raw hs_on ls_on out i(vvddh) i(vvl) i(vvfh) i(vvfl) i(vvdd)
.endc
.end
