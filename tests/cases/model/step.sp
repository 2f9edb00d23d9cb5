* model step: one rising output edge of the compiled model into 10 pF
Vvddh vddh 0 9
Vvl   vl   0 3.3
* output held low by ls_on, then hs_on rises 10 ns after ls_on falls
Vls ls_on 0 pwl(0 1.8 10n 1.8 10.2n 0)
Vhs hs_on 0 pwl(0 0 20n 0 20.2n 1.8)
Cload out 0 10p
Vkeep keep 0 0
Ndut hs_on ls_on keep out vddh vl 0 mantx_model
.include mantx_model.inc

.control
set num_threads=1
pre_osdi mantx_driver.osdi
tran 10p 60n 0 0.05n
meas tran step_delay trig v(hs_on) val=0.9 rise=1 targ v(out) val=6.15 rise=1
meas tran step_edge trig v(out) val=3.87 rise=1 targ v(out) val=8.43 rise=1
meas tran step_high find v(out) at=59n
echo "step_delay = $&step_delay"
echo "step_edge = $&step_edge"
echo "step_high = $&step_high"
.endc
.end
