* mantx measurement test: one RC written as binary and as ascii, a transient and an AC plot in each file
* R = 1 kohm, C = 1 nF: tau = 1 us, v(out)/v(in) = 1 / (1 + j f / 159.155 kHz).
vin in 0 pulse(0 1 1u 1n 1n 10u 20u) ac 1
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 10n 5u
ac dec 5 1k 10meg
set filetype=binary
setplot tran1
write rc_bin.raw v(in) v(out) i(vin)
set appendwrite
setplot ac1
write rc_bin.raw v(out)
unset appendwrite
set filetype=ascii
setplot tran1
write rc_ascii.raw v(in) v(out) i(vin)
set appendwrite
setplot ac1
write rc_ascii.raw v(out)
.endc
.end
