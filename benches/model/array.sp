* model array: the array bench's stimulus on the fitted model, four channels on shared rails

* VDDH and VL: one feed each, shared by the four channels, as in benches/array.sp. The model draws
* nothing from the floating rails or the core, so their feeds are left out.
Vvddh vddh_s 0 {vddh}
Rvddh vddh_s vddh 1
Vvl   vl_s   0 {vl}
Rvl   vl_s   vl 1

* clock, 100 MHz, and the step grid, as in benches/array.sp
Vclk clk 0 pulse(0 {vdd} 4.9n 0.2n 0.2n 4.8n 10n)
Vgclk gclk 0 pulse(0 1 5.001n 2n 2n 4n 10n)
Rgclk gclk 0 1k

* step grids as in benches/array.sp: a corner each 0.18 ns from 2 ns before each cluster of control
* edges to 30 ns after its last; up to 2 ns elsewhere, with trtol=1 (below)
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

* one pulse a burst, armed as in benches/array.sp: burst A (steer high: delays 0, 1, 2, 3 cycles) from
* the start, B (steer low: the four together) and C (quiet high: channel 4 held in receive) each during
* the burst before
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
.model beamformer d_cosim simulation="ivlng" sim_args=["$ROOT/build/array_model/mantx_beam_array.vvp"] delay=0.1n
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
Rkeep2 keep_s2 keep2 200
Rkeep3 keep_s3 keep3 200
Rkeep4 keep_s4 keep4 200

* channels: the fitted card, written by mantx.model
N1 hs_on1 ls_on1 keep1 out1 vddh vl 0 mantx_model
N2 hs_on2 ls_on2 keep2 out2 vddh vl 0 mantx_model
N3 hs_on3 ls_on3 keep3 out3 vddh vl 0 mantx_model
N4 hs_on4 ls_on4 keep4 out4 vddh vl 0 mantx_model
.include mantx_model.inc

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

* trtol=1, a seventh of ngspice's default, for the long steps between the grids
.option trtol=1
.control
set num_threads=1
pre_osdi mantx_driver.osdi
save hs_on1 ls_on1 out1 hs_on2 ls_on2 out2 hs_on3 ls_on3 out3 hs_on4 ls_on4 out4
save vddh vl vddh_s vl_s ready
* up to 2 ns between the grids, with trtol=1 (above), as in benches/array.sp
tran 20p 3400n 0 2n
set filetype=binary
write model_array.raw
.endc
.end
