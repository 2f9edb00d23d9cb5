* reset_first: the sequencer's first control after power-up, released into a transmit pulse
.include cells/mantx_hs_core.spice
.include cells/mantx_driver.spice

* ramps as in powerup.sp, order B: VDDH and VL with their floating rails 0-10 us, core 10-20 us. The
* output is then 0.35 to 0.45 V below VL, charged through MN's p-well diode alone, and MN's source is
* the output until the output rises past vls.
Vvddh vddh_s 0 pwl(0 0 10u {vddh})
Rvddh vddh_s vddh 1
Vvl   vl_s   0 pwl(0 0 10u {vl})
Rvl   vl_s   vl 1
Vvdd  vdd_s  0 pwl(10u 0 20u {vdd})
Rvdd  vdd_s  vdd 1
Vvfh  vddh_s vfh_s pwl(0 0 10u {vfloat})
Rvfh  vfh_s  vfh 10
Vvfl  vfl_s  vl_s pwl(0 0 10u {vfloat})
Rvfl  vfl_s  vfl 10

* clock, 100 MHz from 20.5 us: rising 50% points at 20.505 us + k * 10 ns
Vclk clk 0 pulse(0 {vdd} 20.5049u 0.2n 0.2n 4.8n 10n)

* reset released at 20.612 us with tx and pulse already high; pulse falls at 21.2 us
Vrst rst_n 0 pwl(20.6119u 0 20.6121u {vdd})
Vpulse pulse 0 pwl(20u 0 20.1u {vdd} 21.1999u {vdd} 21.2001u 0)
Vtx tx 0 pwl(20u 0 20.1u {vdd})

* sequencer through d_cosim, as in the function bench; dead[2:0] tied low
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Asense [clk rst_n pulse tx 0 0 0] [d_clk d_rst_n d_pulse d_tx d_dead2 d_dead1 d_dead0] sense
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/mantx_seq.vvp"] delay=0.1n
Aseq [d_clk d_rst_n d_pulse d_tx d_dead2 d_dead1 d_dead0] [d_hs_on d_ls_on] sequencer

* controls: 1.8 V, 200 ps edges, through 200 ohm
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
Adrive [d_hs_on d_ls_on] [hs_s ls_s] drive
Rhs hs_s hs_on 200
Rls ls_s ls_on 200

* step grid: no step over 0.1 ns from 20.6 us to the run's end; the ramps step up to 0.5 ns. The grid
* sits half a step off the clock's corners, as in powerup.sp
Vgrid grid 0 pulse(0 1 20.59995u 0.1n 0.1n 0.1n 0.4n 2500)
Rgrid grid 0 1k

Xdut hs_on ls_on out vddh vfh vfl vl vdd 0 mantx_driver

* CMUT, Butterworth-Van Dyke ("Load")
C0  out 0 12p
Rm  out cm1 29.5k
Lm  cm1 cm2 2.606m
Cm  cm2 0 3p

.control
set num_threads=1
* start from all rails at 0 V (uic: no operating point, every node at 0)
tran 0.5n 21.6u 0 0.5n uic
set filetype=binary
write reset_first.raw
.endc
.end
