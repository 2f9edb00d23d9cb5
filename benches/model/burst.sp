* model burst: 64 transmit pulses at 1.8 MHz, then receive; the fitted model alone

* supplies and CMUT load
.include benches/rails.inc

* controls as in the pulse bench: hs_on rises at 20 ns; from 200 ns, 64 transmit pulses at 1.8 MHz.
* Then the receive sequence: hs_on high after the last pulse (35.48 us) through the 1 us restore, keep
* from 35.49 us, hs_on low at 36.48 us, and the keeper holds the output to the end of the run
Vhs0 hs_a 0    pulse(0 {vdd} 20n 0.2n 0.2n 36.46u 200u)
Vhs1 hs_s hs_a pulse(0 {-vdd} 200n 0.2n 0.2n 277.6n 555.6n 64)
Rhs  hs_s hs_on 200
Vls  ls_s 0    pulse(0 {vdd} 210n 0.2n 0.2n 257.6n 555.6n 64)
Rls  ls_s ls_on 200
Vkeep keep_s 0 pwl(0 0 35.49u 0 35.4902u {vdd})
Rkeep keep_s keep 200

* the fitted card, written by mantx.model at each corner
Ndut hs_on ls_on keep out vddh vl 0 mantx_model
.include mantx_model.inc

.control
set num_threads=1
pre_osdi mantx_driver.osdi
save hs_on ls_on out vddh vl
* 0.1 ns at most, as in the pulse bench
tran 20p 38000n 0 0.1n
set filetype=binary
write burst.raw
.endc
.end
