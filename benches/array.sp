* array: four channels on shared rails under the beamformer; steering, common edges and a quiet channel
.include cells/mantx_hs_core.spice
.include cells/mantx_ls_core.spice
.include cells/mantx_driver.spice
.include cells/mantx_hs_shift.spice
.include cells/mantx_ls_shift.spice
.include cells/mantx_keep.spice
.include cells/mantx_rxsw.spice

* supplies: one feed for each rail, shared by the four channels ("Supplies in benches")
Vvddh vddh_s 0 {vddh}
Rvddh vddh_s vddh 1
Vvl   vl_s   0 {vl}
Rvl   vl_s   vl 1
Vvdd  vdd_s  0 {vdd}
Rvdd  vdd_s  vdd 1
Vvfh  vddh_s vfh_s {vfloat}
Rvfh  vfh_s  vfh 10
Vvfl  vfl_s  vl_s {vfloat}
Rvfl  vfl_s  vfl 10

* clock, 100 MHz: rising 50% points at 5 ns + k * 10 ns, with the step grid of the function bench (a
* step 1 ps after each rising 50% point)
Vclk clk 0 pulse(0 {vdd} 4.9n 0.2n 0.2n 4.8n 10n)
Vgclk gclk 0 pulse(0 1 5.001n 2n 2n 4n 10n)
Rgclk gclk 0 1k

* step grids with a corner each 0.18 ns: no step exceeds 0.1 ns from 2 ns before each cluster of
* control edges (the beamformer's, the same at every corner) to 30 ns after its last (design review
* L2); elsewhere the step is up to 2 ns, shortened by the clock's corners and by the tighter
* truncation-error tolerance (trtol, below) wherever a latch or a gate moves. Each grid sits off the
* clock's corners. Against a 0.1 ns step throughout, no figure moved by more than 0.15% at ff and at
* ff, 0 C (design notes, entry 52).
Vgrid1 grid1 0 pulse(0 1 103.05n 0.18n 0.18n 0.18n 0.72n 45)
Rgrid1 grid1 0 1k
Vgrid2 grid2 0 pulse(0 1 243.05n 0.18n 0.18n 0.18n 0.72n 100)
Rgrid2 grid2 0 1k
Vgrid3 grid3 0 pulse(0 1 523.05n 0.18n 0.18n 0.18n 0.72n 100)
Rgrid3 grid3 0 1k
Vgrid4 grid4 0 pulse(0 1 873.05n 0.18n 0.18n 0.18n 0.72n 59)
Rgrid4 grid4 0 1k
Vgrid5 grid5 0 pulse(0 1 1153.05n 0.18n 0.18n 0.18n 0.72n 59)
Rgrid5 grid5 0 1k
Vgrid6 grid6 0 pulse(0 1 1263.05n 0.18n 0.18n 0.18n 0.72n 45)
Rgrid6 grid6 0 1k
Vgrid7 grid7 0 pulse(0 1 2263.05n 0.18n 0.18n 0.18n 0.72n 73)
Rgrid7 grid7 0 1k
Vgrid8 grid8 0 pulse(0 1 2963.05n 0.18n 0.18n 0.18n 0.72n 59)
Rgrid8 grid8 0 1k
Vgrid9 grid9 0 pulse(0 1 3243.05n 0.18n 0.18n 0.18n 0.72n 59)
Rgrid9 grid9 0 1k

* reset released at 12 ns; transmit throughout
Vrst rst_n 0 pwl(0 0 11.9n 0 12.1n {vdd})
Vtx  tx    0 {vdd}

* One pulse a burst. Burst A (steer high: delays 0, 1, 2, 3 cycles) is armed from the start, so fire
* rises on the cycle that ready first allows after reset (about 180 ns). Bursts B (steer low: the four
* together, about 0.8 us) is armed during burst A, so it fires as soon as ready returns. quiet rises at
* 1.2 us, after burst B, where channel 4's hs_on is high from either source; channel 4 then runs its
* restore, and rx_on rises at 2.29 us. Burst C (channel 4 in receive) is armed at 2.9 us, once the
* hand-over and the n1 restore have ended (0.2 us after rx_on at ff, 0.47 us at ss) and rx has
* settled.
Varm   arm   0 pwl(0 {vdd} {tarm_a1} {vdd} {tarm_a1+0.2n} 0 {tarm_b0} 0 {tarm_b0+0.2n} {vdd}
+ {tarm_b1} {vdd} {tarm_b1+0.2n} 0 {tarm_c0} 0 {tarm_c0+0.2n} {vdd} {tarm_c1} {vdd} {tarm_c1+0.2n} 0)
Vsteer steer 0 pwl(0 {vdd} {tsteer} {vdd} {tsteer+0.2n} 0)
Vquiet quiet 0 pwl(0 0 {tquiet} 0 {tquiet+0.2n} {vdd})
.param tarm_a1=400n tarm_b0=600n tarm_b1=1000n tarm_c0=2900n tarm_c1=3200n tsteer=600n tquiet=1200n

* fire = arm and ready, one gate delay after ready
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Asense [clk rst_n tx arm steer quiet] [d_clk d_rst_n d_tx d_arm d_steer d_quiet] sense
.model fire_and d_and rise_delay=0.1n fall_delay=0.1n
Afire [d_arm d_ready] d_fire fire_and

* beamformer: four channels, count 1, half 28 (1.786 MHz), dead 0 (benches/cosim/mantx_beam_array_cosim.sv)
.model beamformer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/mantx_beam_array.vvp"] delay=0.1n
Abeam [d_clk d_rst_n d_tx d_fire d_steer d_quiet]
+ [d_hs4 d_hs3 d_hs2 d_hs1 d_ls4 d_ls3 d_ls2 d_ls1 d_keep4 d_keep3 d_keep2 d_keep1
+ d_restore4 d_restore3 d_restore2 d_restore1 d_rx_on4 d_rx_on3 d_rx_on2 d_rx_on1 d_ready] beamformer

* controls: 1.8 V (the core), 200 ps edges, through 200 ohm
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
Adrive [d_hs1 d_ls1 d_hs2 d_ls2 d_hs3 d_ls3 d_hs4 d_ls4 d_ready]
+ [hs_s1 ls_s1 hs_s2 ls_s2 hs_s3 ls_s3 hs_s4 ls_s4 ready] drive
Arxdrive [d_keep1 d_restore1 d_rx_on1 d_keep2 d_restore2 d_rx_on2 d_keep3 d_restore3 d_rx_on3
+ d_keep4 d_restore4 d_rx_on4]
+ [keep_s1 restore_s1 rx_on_s1 keep_s2 restore_s2 rx_on_s2 keep_s3 restore_s3 rx_on_s3
+ keep_s4 restore_s4 rx_on_s4] drive
Rhs1 hs_s1 hs_on1 200
Rls1 ls_s1 ls_on1 200
Rhs2 hs_s2 hs_on2 200
Rls2 ls_s2 ls_on2 200
Rhs3 hs_s3 hs_on3 200
Rls3 ls_s3 ls_on3 200
Rhs4 hs_s4 hs_on4 200
Rls4 ls_s4 ls_on4 200
Rkeep1 keep_s1 keep1 200
Rrestore1 restore_s1 restore1 200
Rrx_on1 rx_on_s1 rx_on1 200
Rkeep2 keep_s2 keep2 200
Rrestore2 restore_s2 restore2 200
Rrx_on2 rx_on_s2 rx_on2 200
Rkeep3 keep_s3 keep3 200
Rrestore3 restore_s3 restore3 200
Rrx_on3 rx_on_s3 rx_on3 200
Rkeep4 keep_s4 keep4 200
Rrestore4 restore_s4 restore4 200
Rrx_on4 rx_on_s4 rx_on4 200

* channels, each with its own decoupling (inside mantx_driver) and its own CMUT
Xd1 hs_on1 ls_on1 keep1 restore1 rx_on1 out1 rx1 rx_bias1 vddh vfh vfl vl vdd 0 mantx_driver
Xd2 hs_on2 ls_on2 keep2 restore2 rx_on2 out2 rx2 rx_bias2 vddh vfh vfl vl vdd 0 mantx_driver
Xd3 hs_on3 ls_on3 keep3 restore3 rx_on3 out3 rx3 rx_bias3 vddh vfh vfl vl vdd 0 mantx_driver
Xd4 hs_on4 ls_on4 keep4 restore4 rx_on4 out4 rx4 rx_bias4 vddh vfh vfl vl vdd 0 mantx_driver

* receivers, one per channel, on one supply
.include benches/rx.inc
Vrxsup rxsup 0 {vdd}
Xreceiver1 rx1 rx_bias1 rxsup bench_receiver
Xreceiver2 rx2 rx_bias2 rxsup bench_receiver
Xreceiver3 rx3 rx_bias3 rxsup bench_receiver
Xreceiver4 rx4 rx_bias4 rxsup bench_receiver

* CMUT, Butterworth-Van Dyke ("Load"), one per channel
.subckt cmut out
C0 out 0 12p
Rm out cm1 29.5k
Lm cm1 cm2 2.606m
Cm cm2 0 3p
.ends cmut
Xload1 out1 cmut
Xload2 out2 cmut
Xload3 out3 cmut
Xload4 out4 cmut

* Start each output from VDDH, where the sequencers' reset (restore alone high) holds it, with the DC
* blocks' nodes at the top of their swing. The beamformer's co-simulation gives its reset values only
* from its first event, after the operating point, so the operating point takes the outputs from here.
.ic v(out1)={vddh} v(out2)={vddh} v(out3)={vddh} v(out4)={vddh}

* saved: the nets that stress reads in each channel (generated by make probes) and the supplies
.include build/array_saves.inc
.save vddh_s vl_s vfh_s vfl_s vdd_s ready
.save i(vvddh) i(vvl) i(vvfh) i(vvfl) i(vvdd)

* trtol=1, a seventh of ngspice's default, for the long steps between the grids
.option trtol=1
.control
set num_threads=1
tran 20p 3400n 0 2n
set filetype=binary
write array.raw
.endc
.end
