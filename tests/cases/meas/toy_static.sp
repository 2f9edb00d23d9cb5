* mantx measurement test: supplies with known static currents in two held states
* Controls: hs_on high 0.1..5 us, ls_on high from 5.01 us; the output follows (high, then low).
* Known currents through each rail's own source (uA; + sources, - sinks):
*   vddh: 1 (rleak) high, 2 (rleak + ilow) low      vl: sinks 3 (isink 3.5 less rfl's 0.5)
*   vfh: 1 (rfh across the high floating rail)      vfl: 0.5 (rfl)
*   core: 1 (rcore) high; sinks 2 (icore 3 less rcore's 1) low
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
vhs hs_on 0 pwl(0 0 0.1u 0 0.1002u 1.8 5u 1.8 5.0002u 0)
vls ls_on 0 pwl(0 0 5.01u 0 5.0102u 1.8)
vout out 0 pwl(0 3.3 0.11u 3.3 0.12u 9 5.02u 9 5.03u 3.3)
rleak vddh 0 9meg
ilow vddh 0 pwl(0 0 5.05u 0 5.06u 1u)
isink 0 vl dc 3.5u
rfh vddh vfh 3.3meg
rfl vfl 0 13.2meg
rcore vdd 0 1.8meg
icore 0 vdd pwl(0 0 5.05u 0 5.06u 3u)
.control
set num_threads=1
tran 10n 10u 0 10n
set filetype=binary
write static.raw v(hs_on) v(ls_on) v(out) i(vvddh) i(vvl) i(vvfh) i(vvfl) i(vvdd)
.endc
.end
