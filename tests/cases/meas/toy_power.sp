* mantx measurement test: supplies with known delivered power, pulsing with a 200 ns period
* VDDH feeds rload (9 V / 9 kohm) and iload (1 mA for 101 ns of each 200 ns: 0.505 mA mean);
* the high floating rail delivers into rb (3.3 V / 33 kohm), the low one into rc (6.6 V / 66 kohm);
* the core absorbs: iabs pushes 0.2 mA into it (0.36 mW absorbed, counted zero).
vvddh vddh_s 0 9
rvddh vddh_s vddh 1
vvl vl_s 0 3.3
rvl vl_s vl 1
vvfh vddh_s vfh_s 3.3
rvfh vfh_s vfh 10
vvfl vfl_s vl_s 3.3
rvfl vfl_s vfl 10
vvdd vdd_s 0 1.8
rvdd vdd_s vdd 1
vhs hs_on 0 pulse(0 1.8 10n 0.2n 0.2n 80n 200n)
vls ls_on 0 pulse(0 1.8 100n 0.2n 0.2n 80n 200n)
vout out 0 pulse(3.3 9 13.1n 12n 5n 77n 200n)
rload vddh 0 9k
iload vddh 0 pulse(0 1m 0 1n 1n 100n 200n)
rb vddh vfh 33k
rc vfl 0 66k
iabs 0 vdd dc 0.2m
.control
set num_threads=1
tran 0.1n 1u 0 1n
set filetype=binary
write pulse.raw v(hs_on) v(ls_on) v(out) v(vddh_s) v(vfh_s) v(vfl_s) v(vl_s) v(vdd_s) i(vvddh) i(vvl) i(vvfh) i(vvfl) i(vvdd)
.endc
.end
