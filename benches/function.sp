* function: whole driver, transmit pulses at 1.8 MHz, then receive, then transmit again; function, stress and overlap rows
.include cells/mantx_hs_core.spice
.include cells/mantx_driver.spice

* supplies and CMUT load (specification, "Supplies in benches" and "Load")
.include benches/rails.inc

* controls (specification, "Controls"): 1.8 V (the core), 200 ps edges, through 200 ohm, 10 ns
* non-overlap. Period 555.6 ns (1.8 MHz); ls_on high 257.8 ns per pulse; hs_on low around it.
* hs_on: high from 20 ns, low for each transmit pulse (3 pulses from 300 ns, 2 from 2700 ns)
Vhs0 hs_a 0     pulse(0 {vdd} 20n 0.2n 0.2n 10u 20u)
Vhs1 hs_b hs_a  pulse(0 {-vdd} 300n 0.2n 0.2n 277.6n 555.6n 3)
Vhs2 hs_s hs_b  pulse(0 {-vdd} 2700n 0.2n 0.2n 277.6n 555.6n 2)
Rhs  hs_s hs_on 200
Vls1 ls_a 0     pulse(0 {vdd} 310n 0.2n 0.2n 257.6n 555.6n 3)
Vls2 ls_s ls_a  pulse(0 {vdd} 2710n 0.2n 0.2n 257.6n 555.6n 2)
Rls  ls_s ls_on 200

Xdut hs_on ls_on out vddh vfh vfl vl vdd 0 mantx_driver

.control
set num_threads=1
* 0.1 ns at most (design review L2): a coarser step can skip a gate edge's peak
tran 20p 3850n 0 0.1n
set filetype=binary
write function.raw
.endc
.end
