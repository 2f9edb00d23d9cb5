* runts: 1 ns and 3 ns control pulses into each translator, the other control low (design review R9)
.include cells/mantx_hs_core.spice
.include cells/mantx_ls_core.spice
.include cells/mantx_driver.spice
.include cells/mantx_hs_shift.spice
.include cells/mantx_ls_shift.spice
.include cells/mantx_keep.spice
.include cells/mantx_rxsw.spice

* supplies and CMUT load
.include benches/rails.inc
.include benches/rx.inc
Xreceiver rx rx_bias rxsup bench_receiver
.include benches/rx_idle.inc

* Direct controls, 1.8 V, 200 ps edges, through 200 ohm. Each runt comes 10 ns after the other control
* fell (one cycle, the shortest dead time), so that device is still turning off; then both controls stay
* low for 490 ns, and the other control rises again. Runt widths are between 50% points.
*   ls1: ls_on 1 ns at 310 ns   ls3: ls_on 3 ns at 1110 ns   (output high before, hs_on falls 10 ns ahead)
*   hs1: hs_on 1 ns at 2210 ns  hs3: hs_on 3 ns at 3010 ns   (output low before, ls_on falls 10 ns ahead)
Vhs hs_s 0 pwl(0 0 20n 0 20.2n {vdd} 300n {vdd} 300.2n 0 800n 0 800.2n {vdd} 1100n {vdd} 1100.2n 0
+ 1600n 0 1600.2n {vdd} 1900n {vdd} 1900.2n 0 2210n 0 2210.2n {vdd} 2211n {vdd} 2211.2n 0
+ 3010n 0 3010.2n {vdd} 3013n {vdd} 3013.2n 0 3810n 0 3810.2n {vdd})
Rhs hs_s hs_on 200
Vls ls_s 0 pwl(0 0 310n 0 310.2n {vdd} 311n {vdd} 311.2n 0 1110n 0 1110.2n {vdd} 1113n {vdd} 1113.2n 0
+ 1910n 0 1910.2n {vdd} 2200n {vdd} 2200.2n 0 2700n 0 2700.2n {vdd} 3000n {vdd} 3000.2n 0
+ 3500n 0 3500.2n {vdd} 3800n {vdd} 3800.2n 0)
Rls ls_s ls_on 200

Xdut hs_on ls_on keep restore rx_on out rx rx_bias vddh vfh vfl vl vdd 0 mantx_driver

.control
set num_threads=1
* 0.1 ns at most: a 1 ns runt must be resolved
tran 10p 4100n 0 0.1n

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

* each runt: its latch's peak toward on and its state 10 ns before the other control rises again; the
* other latch's state then; the peak drive of the runt side's gate, the time it conducts (trapezoids on
* a 0/1 vector: within a step of 0.1 ns at each end), how far the output moved, and the time from the
* runt's fall to its latch's last entry into the 90% off band
meas tran ls1_latch_peak_v max ls_latch from=309n to=800n
meas tran ls1_latch_end_v find ls_latch at=790n
meas tran ls1_other_end_v find hs_latch at=790n
meas tran ls1_gate_peak_v max n_drive from=309n to=790n
meas tran ls1_gate_on_s integ n_on from=309n to=790n
meas tran ls1_out_min_v min v(out) from=309n to=790n
let ls1_gate_on_ns = ls1_gate_on_s * 1e9
meas tran ls1_fall_s when v(ls_on)=$&ctrl_mark fall=1
meas tran ls1_off_s when ls_latch=$&latch_off cross=last from=309n to=790n
let ls1_settle_ns = (ls1_off_s - ls1_fall_s) * 1e9
meas tran ls3_latch_peak_v max ls_latch from=1109n to=1600n
meas tran ls3_latch_end_v find ls_latch at=1590n
meas tran ls3_other_end_v find hs_latch at=1590n
meas tran ls3_gate_peak_v max n_drive from=1109n to=1590n
meas tran ls3_gate_on_s integ n_on from=1109n to=1590n
meas tran ls3_out_min_v min v(out) from=1109n to=1590n
let ls3_gate_on_ns = ls3_gate_on_s * 1e9
meas tran ls3_fall_s when v(ls_on)=$&ctrl_mark fall=2
meas tran ls3_off_s when ls_latch=$&latch_off cross=last from=1109n to=1590n
let ls3_settle_ns = (ls3_off_s - ls3_fall_s) * 1e9
meas tran hs1_latch_peak_v max hs_latch from=2209n to=2700n
meas tran hs1_latch_end_v find hs_latch at=2690n
meas tran hs1_other_end_v find ls_latch at=2690n
meas tran hs1_gate_peak_v max p_drive from=2209n to=2690n
meas tran hs1_gate_on_s integ p_on from=2209n to=2690n
meas tran hs1_out_max_v max v(out) from=2209n to=2690n
let hs1_gate_on_ns = hs1_gate_on_s * 1e9
meas tran hs1_fall_s when v(hs_on)=$&ctrl_mark fall=4
meas tran hs1_off_s when hs_latch=$&latch_off cross=last from=2209n to=2690n
let hs1_settle_ns = (hs1_off_s - hs1_fall_s) * 1e9
meas tran hs3_latch_peak_v max hs_latch from=3009n to=3500n
meas tran hs3_latch_end_v find hs_latch at=3490n
meas tran hs3_other_end_v find ls_latch at=3490n
meas tran hs3_gate_peak_v max p_drive from=3009n to=3490n
meas tran hs3_gate_on_s integ p_on from=3009n to=3490n
meas tran hs3_out_max_v max v(out) from=3009n to=3490n
let hs3_gate_on_ns = hs3_gate_on_s * 1e9
meas tran hs3_fall_s when v(hs_on)=$&ctrl_mark fall=5
meas tran hs3_off_s when hs_latch=$&latch_off cross=last from=3009n to=3490n
let hs3_settle_ns = (hs3_off_s - hs3_fall_s) * 1e9

* both output devices over the whole run: closest approach to conducting together, and time together
meas tran both_drive_v max both_drive
meas tran both_on_s integ both_on
let overlap_ns = both_on_s * 1e9

print ls1_latch_peak_v ls1_latch_end_v ls1_other_end_v ls1_gate_peak_v ls1_gate_on_ns ls1_out_min_v ls1_settle_ns
print ls3_latch_peak_v ls3_latch_end_v ls3_other_end_v ls3_gate_peak_v ls3_gate_on_ns ls3_out_min_v ls3_settle_ns
print hs1_latch_peak_v hs1_latch_end_v hs1_other_end_v hs1_gate_peak_v hs1_gate_on_ns hs1_out_max_v hs1_settle_ns
print hs3_latch_peak_v hs3_latch_end_v hs3_other_end_v hs3_gate_peak_v hs3_gate_on_ns hs3_out_max_v hs3_settle_ns
print both_drive_v overlap_ns
set filetype=binary
write runts.raw hs_on ls_on out vddh vl vfh vfl xdut.gp xdut.gn xdut.xhs.q xdut.xhs.qb xdut.xls.q xdut.xls.qb
.endc
.end
