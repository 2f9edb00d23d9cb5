* mantx measurement test: resistor network with a known output noise and one probe
* out sees rs (noiseless, the source's) || r1 10k || r2 40k = 4.444 kohm; r1 and r2 make 4kT/R each.
* The probe plot gives r1's own transfer (1 A across r1 to v(out): 4.444 kohm) and its conductance.
vsig in 0 dc 0 ac 1
rs in out 10k noisy=0
r1 out 0 10k
r2 out 0 40k
iprobe out 0 dc 0 ac 0
.control
set num_threads=1
set filetype=binary
set sqrnoise
noise v(out) vsig lin 1 1.8meg 1.8meg 1
setplot noise1
write noise.raw all
set appendwrite
alter vsig ac=0
alter iprobe ac=1
ac lin 1 1.8meg 1.8meg
let gds = 1/10k
set curplottitle = "probe r1"
write noise.raw v(out) gds
.endc
.end
