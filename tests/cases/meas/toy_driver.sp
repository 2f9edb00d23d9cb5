* mantx measurement test: toy stage with known edges, gate timing and stress
.subckt toy hs_on ls_on out vddh vl
xst out gp gn vddh vl toy_stage
.ends toy
vvddh vddh_s 0 9
rvddh vddh_s vddh 1
vvl vl_s 0 3.3
rvl vl_s vl 1
vhs hs_on 0 pulse(0 1.8 10n 0.2n 0.2n 80n 200n)
vls ls_on 0 pulse(0 1.8 100n 0.2n 0.2n 80n 200n)
xdut hs_on ls_on out vddh vl toy
.control
set num_threads=1
tran 0.05n 400n 0 0.5n
set filetype=binary
write toy_driver.raw v(hs_on) v(ls_on) v(out) v(vddh) v(vl) v(xdut.gp) v(xdut.gn) v(xdut.xst.hv)
.endc
.end
