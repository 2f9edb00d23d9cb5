* core_flip: drawn high-side core alone, one flip each way, fed by its translator (row core_flip)
.include cells/mantx_xlat.spice

* supplies ("Supplies in benches"): VDDH, VL and the core through 1 ohm, VFH from VDDH through 10 ohm
Vvddh vddh_s 0 {vddh}
Rvddh vddh_s vddh 1
Vvl   vl_s   0 {vl}
Rvl   vl_s   vl 1
Vvdd  vdd_s  0 {vdd}
Rvdd  vdd_s  vdd 1
Vvfh  vddh_s vfh_s {vfloat}
Rvfh  vfh_s  vfh 10

* control ("Controls"): 1.8 V with 200 ps edges through 200 ohm; on at 20 ns, off a half-period later
Vhs hs_s 0 pwl(0 0 20n 0 20.2n {vdd} 297.8n {vdd} 298n 0)
Rhs hs_s hs_on 200

* translator as in the driver, with the driver's estimated wire loads to the core
Xxlat hs_on a ab vdd vl 0 0 mantx_xlat
Cw_a  a  0 20f
Cw_ab ab 0 20f

Xdut a ab gp vddh vfh 0 mantx_hs_core

* load: the output stage as the driver switches it (design review W3). MP's drain moves with the output,
* so its gate-drain charge from the 6 V swing loads gp; MN turns off 10 ns before hs_on rises and on
* 10 ns after it falls, its gate driven between VL and VFL with 1 ns edges as its pre-driver drives it
Cw_gp gp vfh 30f
XMP out gp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 m=10 ad=4.5 as=4.5 pd=15.6 ps=15.6
XMN out gn vl vl sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=6 ad=3 as=3 pd=10.6 ps=10.6
Vgn gn_s vl pwl(0 {vfloat} 9n {vfloat} 10n 0 308n 0 309n {vfloat})
Rgn gn_s gn 50

* CMUT, Butterworth-Van Dyke
C0  out 0 12p
Rm  out cm1 29.5k
Lm  cm1 cm2 2.606m
Cm  cm2 0 3p

.control
set num_threads=1
tran 20p 580n 0 0.1n
set filetype=binary
write core_flip.raw hs_on vddh vfh gp out xdut.q xdut.qb a ab
.endc
.end
