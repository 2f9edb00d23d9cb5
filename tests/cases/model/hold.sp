* model hold: the keeper against a 100 Mohm leak from the output, at the operating point
Vvddh vddh 0 9
Vvl   vl   0 3.3
Vhs hs_on 0 0
Vls ls_on 0 0
Vkeep keep 0 {keep}
Rleak out 0 100meg
Ndut hs_on ls_on keep out vddh vl 0 mantx_model
.include mantx_model.inc

.control
set num_threads=1
pre_osdi mantx_driver.osdi
op
echo "step_hold = $&v(out)"
.endc
.end
