* noise: whole driver holding VDDH (receive), .noise of the output at 1.8 MHz; the noise row
.include cells/mantx_hs_core.spice
.include cells/mantx_driver.spice

* supplies and CMUT load (specification, "Supplies in benches" and "Load"): sources, their series
* resistors and the CMUT's Rm are noiseless (noisy=0 in rails.inc)
.include benches/rails.inc

* controls held by their inputs (output high, receive): hs_on at the core level, ls_on at 0, through
* noiseless 200 ohm
Vhs  hs_s 0 {vdd}
Rhs  hs_s hs_on 200 noisy=0
Vls  ls_s 0 0 ac 1
Rls  ls_s ls_on 200 noisy=0

Xdut hs_on ls_on out vddh vfh vfl vl vdd 0 mantx_driver

.control
set num_threads=1
op
print v(out) v(xdut.gp) v(xdut.gn) v(xdut.xhs.q) v(xdut.ql)
* the noise input source only names a reference; it carries the AC unit (no noise of its own)
noise v(out) vls lin 1 1.8meg 1.8meg 1
setplot noise1
print all
.endc
.end
