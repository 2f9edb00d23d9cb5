* function: whole driver under the sequencer; transmit, mode change, receive, reset; function, stress and overlap rows
.include cells/mantx_hs_core.spice
.include cells/mantx_driver.spice

* supplies and CMUT load
.include benches/rails.inc

* clock, 100 MHz: rising 50% points at 5 ns + k * 10 ns
Vclk clk 0 pulse(0 {vdd} 4.9n 0.2n 0.2n 4.8n 10n)

* reset: released at 12 ns; asserted again for 100 ns at 2250 ns, in receive with hs_on high
Vrst rst_n 0 pwl(0 0 11.9n 0 12.1n {vdd} 2249.9n {vdd} 2250.1n 0 2349.9n 0 2350.1n {vdd})

* transmit pulses at 1.8 MHz (period 555.6 ns), 260 ns high, six from 300 ns
Vpulse pulse 0 pulse(0 {vdd} 299.9n 0.2n 0.2n 259.8n 555.6n 6)

* mode: transmit, receive from 1540 ns (in the third pulse), transmit again from 2480 ns
Vtx tx 0 pwl(0 {vdd} 1539.9n {vdd} 1540.1n 0 2479.9n 0 2480.1n {vdd})

* sequencer: inputs sensed at half the core supply; dead[2:0] tied low (one cycle, the shortest)
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Asense [clk rst_n pulse tx 0 0 0] [d_clk d_rst_n d_pulse d_tx d_dead2 d_dead1 d_dead0] sense

* The flip-flops' clock-to-output is taken as 0.1 ns. It moves no figure: each is timed from the
* controls at the driver's pins.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/mantx_seq.vvp"] delay=0.1n
Aseq [d_clk d_rst_n d_pulse d_tx d_dead2 d_dead1 d_dead0] [d_hs_on d_ls_on] sequencer

* controls: 1.8 V (the core), 200 ps edges, through 200 ohm
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
Adrive [d_hs_on d_ls_on] [hs_s ls_s] drive
Rhs hs_s hs_on 200
Rls ls_s ls_on 200

Xdut hs_on ls_on out vddh vfh vfl vl vdd 0 mantx_driver

.control
set num_threads=1
* 0.1 ns at most (design review L2): a coarser step can skip a gate edge's peak
tran 20p 3700n 0 0.1n
set filetype=binary
write function.raw
.endc
.end
