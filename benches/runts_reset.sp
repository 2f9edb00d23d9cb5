* runts_reset: controls cut by a 1 ns and a 2 ns reset just after they rose, through the sequencer (design review U4)
.include cells/mantx_hs_core.spice
.include cells/mantx_ls_core.spice
.include cells/mantx_driver.spice
.include cells/mantx_hs_shift.spice
.include cells/mantx_ls_shift.spice
.include cells/mantx_keep.spice
.include cells/mantx_rxsw.spice

* supplies and CMUT load
.include benches/rails.inc
Vrxsup rxsup 0 {vdd}
.include benches/rx.inc
Xreceiver rx rx_bias rxsup bench_receiver

* clock, 100 MHz: rising 50% points at 5 ns + k * 10 ns
Vclk clk 0 pulse(0 {vdd} 4.9n 0.2n 0.2n 4.8n 10n)

* The sequencer launches each control 0.265 ns after a clock edge and drops both 0.265 ns after rst_n
* falls, so a reset asserted 2 ns after a control's rise cuts a 2 ns pulse (U4). After every release
* hs_on comes first, 8 cycles after the synchronised release, and holds 8 cycles (design review W1):
* where ls_on was cut the other side turns on next, where hs_on was cut the same side turns on again.
*   ls_r1: ls_on rises 335.265 ns, rst_n low 337..338 ns; hs_on rises 435.265 ns
*   hs_r1: hs_on rises 895.265 ns, rst_n low 897..898 ns; hs_on rises again 995.265 ns
*   ls_r2: ls_on rises 1535.265 ns, rst_n low 1537..1539 ns; hs_on rises 1635.265 ns
*   hs_r2: hs_on rises 2095.265 ns, rst_n low 2097..2099 ns; hs_on rises again 2195.265 ns
Vrst rst_n 0 pwl(0 0 11.9n 0 12.1n {vdd} 336.9n {vdd} 337.1n 0 337.9n 0 338.1n {vdd}
+ 896.9n {vdd} 897.1n 0 897.9n 0 898.1n {vdd} 1536.9n {vdd} 1537.1n 0 1538.9n 0 1539.1n {vdd}
+ 2096.9n {vdd} 2097.1n 0 2098.9n 0 2099.1n {vdd})
Vpulse pulse 0 pwl(0 0 299.9n 0 300.1n {vdd} 339.9n {vdd} 340.1n 0 599.9n 0 600.1n {vdd} 859.9n {vdd} 860.1n 0
+ 899.9n 0 900.1n {vdd} 1159.9n {vdd} 1160.1n 0 1499.9n 0 1500.1n {vdd} 1539.9n {vdd} 1540.1n 0
+ 1799.9n 0 1800.1n {vdd} 2059.9n {vdd} 2060.1n 0 2099.9n 0 2100.1n {vdd} 2359.9n {vdd} 2360.1n 0)
Vtx tx 0 {vdd}

* sequencer, as in the function bench
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Asense [clk rst_n pulse tx 0 0 0] [d_clk d_rst_n d_pulse d_tx d_dead2 d_dead1 d_dead0] sense
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/mantx_seq.vvp"] delay=0.1n
Aseq [d_clk d_rst_n d_pulse d_tx d_dead2 d_dead1 d_dead0] [d_hs_on d_ls_on d_keep d_restore_n d_rx_on] sequencer

* restore comes inverted, so that its reset value is in the operating point (benches/cosim)
.model invert d_inverter rise_delay=1p fall_delay=1p
Arestore d_restore_n d_restore invert

* controls: 1.8 V, 200 ps edges, through 200 ohm
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
Adrive [d_hs_on d_ls_on d_keep d_restore d_rx_on] [hs_s ls_s keep_s restore_s rx_on_s] drive
Rhs hs_s hs_on 200
Rls ls_s ls_on 200
Rkeep keep_s keep 200
Rrestore restore_s restore 200
Rrx_on rx_on_s rx_on 200

Xdut hs_on ls_on keep restore rx_on out rx rx_bias vddh vfh vfl vl vdd 0 mantx_driver

.control
set num_threads=1
* 0.1 ns at most: a 2 ns pulse must be resolved
tran 10p 2700n 0 0.1n

* latch states (positive: that side on) and gate drives (positive: past the 0.5 V conduction mark)
let hs_latch = v(xdut.xhs.qb) - v(xdut.xhs.q)
let ls_latch = v(xdut.xls.qb) - v(xdut.xls.q)
let p_drive = v(vddh) - v(xdut.gp) - 0.5
let n_drive = v(xdut.gn) - v(vl) - 0.5
let both_drive = (p_drive + n_drive - abs(p_drive - n_drive)) / 2
let p_on = p_drive gt 0
let n_on = n_drive gt 0
let both_on = p_on * n_on

* marks: the controls' 50% point, and a latch 90% of the floating swing into its off state
let ctrl_mark = v(vdd_s)[0] / 2
let latch_off = -0.9 * (v(vfl)[0] - v(vl)[0])

* each cut: the pulse left at the pin; its latch's peak toward on and its state 1 ns before the next
* control rises; the other latch's state then; the cut side's gate drive, conduction time and output;
* the time from the cut to the latch's last entry into the 90% off band
meas tran ls_r1_cut_s trig v(ls_on) val=$&ctrl_mark rise=1 targ v(ls_on) val=$&ctrl_mark fall=1
meas tran ls_r1_latch_peak_v max ls_latch from=335n to=434n
meas tran ls_r1_latch_end_v find ls_latch at=434n
meas tran ls_r1_other_end_v find hs_latch at=434n
meas tran ls_r1_gate_peak_v max n_drive from=335n to=434n
meas tran ls_r1_gate_on_s integ n_on from=335n to=434n
meas tran ls_r1_out_min_v min v(out) from=335n to=434n
meas tran ls_r1_fall_s when v(ls_on)=$&ctrl_mark fall=1
meas tran ls_r1_off_s when ls_latch=$&latch_off cross=last from=335n to=434n
meas tran hs_r1_cut_s trig v(hs_on) val=$&ctrl_mark rise=3 targ v(hs_on) val=$&ctrl_mark fall=3
meas tran hs_r1_latch_peak_v max hs_latch from=895n to=994n
meas tran hs_r1_latch_end_v find hs_latch at=994n
meas tran hs_r1_other_end_v find ls_latch at=994n
meas tran hs_r1_gate_peak_v max p_drive from=895n to=994n
meas tran hs_r1_gate_on_s integ p_on from=895n to=994n
meas tran hs_r1_out_max_v max v(out) from=895n to=994n
meas tran hs_r1_fall_s when v(hs_on)=$&ctrl_mark fall=3
meas tran hs_r1_off_s when hs_latch=$&latch_off cross=last from=895n to=994n
meas tran ls_r2_cut_s trig v(ls_on) val=$&ctrl_mark rise=4 targ v(ls_on) val=$&ctrl_mark fall=4
meas tran ls_r2_latch_peak_v max ls_latch from=1535n to=1634n
meas tran ls_r2_latch_end_v find ls_latch at=1634n
meas tran ls_r2_other_end_v find hs_latch at=1634n
meas tran ls_r2_gate_peak_v max n_drive from=1535n to=1634n
meas tran ls_r2_gate_on_s integ n_on from=1535n to=1634n
meas tran ls_r2_out_min_v min v(out) from=1535n to=1634n
meas tran ls_r2_fall_s when v(ls_on)=$&ctrl_mark fall=4
meas tran ls_r2_off_s when ls_latch=$&latch_off cross=last from=1535n to=1634n
meas tran hs_r2_cut_s trig v(hs_on) val=$&ctrl_mark rise=7 targ v(hs_on) val=$&ctrl_mark fall=7
meas tran hs_r2_latch_peak_v max hs_latch from=2095n to=2194n
meas tran hs_r2_latch_end_v find hs_latch at=2194n
meas tran hs_r2_other_end_v find ls_latch at=2194n
meas tran hs_r2_gate_peak_v max p_drive from=2095n to=2194n
meas tran hs_r2_gate_on_s integ p_on from=2095n to=2194n
meas tran hs_r2_out_max_v max v(out) from=2095n to=2194n
meas tran hs_r2_fall_s when v(hs_on)=$&ctrl_mark fall=7
meas tran hs_r2_off_s when hs_latch=$&latch_off cross=last from=2095n to=2194n

* both output devices over the whole run: closest approach to conducting together, and time together
meas tran both_drive_v max both_drive
meas tran both_on_s integ both_on

* scale to ns
let ls_r1_cut_ns = ls_r1_cut_s * 1e9
let hs_r1_cut_ns = hs_r1_cut_s * 1e9
let ls_r2_cut_ns = ls_r2_cut_s * 1e9
let hs_r2_cut_ns = hs_r2_cut_s * 1e9
let ls_r1_gate_on_ns = ls_r1_gate_on_s * 1e9
let ls_r1_settle_ns = (ls_r1_off_s - ls_r1_fall_s) * 1e9
let hs_r1_gate_on_ns = hs_r1_gate_on_s * 1e9
let hs_r1_settle_ns = (hs_r1_off_s - hs_r1_fall_s) * 1e9
let ls_r2_gate_on_ns = ls_r2_gate_on_s * 1e9
let ls_r2_settle_ns = (ls_r2_off_s - ls_r2_fall_s) * 1e9
let hs_r2_gate_on_ns = hs_r2_gate_on_s * 1e9
let hs_r2_settle_ns = (hs_r2_off_s - hs_r2_fall_s) * 1e9
let overlap_ns = both_on_s * 1e9

print ls_r1_cut_ns ls_r1_latch_peak_v ls_r1_latch_end_v ls_r1_other_end_v ls_r1_gate_peak_v ls_r1_gate_on_ns ls_r1_out_min_v ls_r1_settle_ns
print hs_r1_cut_ns hs_r1_latch_peak_v hs_r1_latch_end_v hs_r1_other_end_v hs_r1_gate_peak_v hs_r1_gate_on_ns hs_r1_out_max_v hs_r1_settle_ns
print ls_r2_cut_ns ls_r2_latch_peak_v ls_r2_latch_end_v ls_r2_other_end_v ls_r2_gate_peak_v ls_r2_gate_on_ns ls_r2_out_min_v ls_r2_settle_ns
print hs_r2_cut_ns hs_r2_latch_peak_v hs_r2_latch_end_v hs_r2_other_end_v hs_r2_gate_peak_v hs_r2_gate_on_ns hs_r2_out_max_v hs_r2_settle_ns
print both_drive_v overlap_ns
set filetype=binary
write runts_reset.raw hs_on ls_on out vddh vl vfh vfl rst_n xdut.gp xdut.gn xdut.xhs.q xdut.xhs.qb xdut.xls.q xdut.xls.qb
.endc
.end
