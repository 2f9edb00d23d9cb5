* mantx measurement test: a fully-on kit nfet_g5v0d10v5 switch, whose noise ngspice gives negative
* The switch holds out at 3.3 V through its channel; rs (noiseless) is the only other path. The deck
* writes the noise plot and the switch's probe plot as mantx.noise reads them.
vsig in 0 dc 3.3 ac 1
rs in out 10k noisy=0
vvl vl 0 3.3
vgn gn 0 6.6
c0 out 0 12p
xdut out gn vl tsw
.subckt tsw out gn vl
xmn out gn vl vl sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=6 as=6 pd=41 ps=41
iprobe_mn out vl dc 0 ac 0
.ends tsw
.control
set num_threads=1
set filetype=binary
set sqrnoise
noise v(out) vsig lin 1 1.8meg 1.8meg 1
setplot noise1
write noise.raw all
set appendwrite
op
let gds_mn = @m.xdut.xmn.msky130_fd_pr__nfet_g5v0d10v5[gds]
alter vsig ac=0
alter @i.xdut.iprobe_mn[acmag]=1
ac lin 1 1.8meg 1.8meg
let gds = op1.gds_mn
set curplottitle = "probe m.xdut.xmn.msky130_fd_pr__nfet_g5v0d10v5"
write noise.raw v(out) gds
.endc
.end
