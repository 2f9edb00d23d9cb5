* ls_core_flip: drawn low-side core alone, two flips each way, fed by its translator (row ls_core_flip)
.include cells/mantx_xlat.spice
.include cells/mantx_out.spice

* supplies and CMUT load (specification, "Supplies in benches" and "Load")
.include benches/rails.inc

* control: 1.8 V with 200 ps edges through 200 ohm; on at 20 ns, off a half-period later, on again at
* 580 ns and held on while hold turns the low side off at 860 ns
Vls ls_s 0 pwl(0 0 20n 0 20.2n {vdd} 297.8n {vdd} 298n 0 580n 0 580.2n {vdd})
Rls ls_s ls_on 200

* hold as mantx_vlsw drives it, 0.6 ns rising through 2 kohm, and the command that ls_on and hold
* together give the latch, which the post reads as the control
Vhold hold_s 0 pwl(860n 0 860.6n {vl})
Rhold hold_s hold 2k
Bcmd cmd 0 v = v(ls_on) * (1 - v(hold) / {vl})

* translator as in the driver, with the driver's estimated wire loads to the core
Xxlat ls_on a ab vdd vl 0 hold mantx_xlat
Cw_a  a  0 20f
Cw_ab ab 0 20f

Xdut a ab gn vfl vl 0 hold mantx_ls_core

* load: the output stage into the CMUT, with the driver's estimated wire on gn
Cw_gn gn vl 30f
Xout gp gn out vddh vl mantx_out

* output PMOS gate, switched as the high-side driver switches it
* Turn MP off 10 ns before ls_on rises and on again 10 ns after it falls, so that the output swings its
* full 6 V and MN's gate-drain charge lands on gn on both edges; MP stays off from 570 ns.
Vgp vddh_s gp_s pwl(0 {vfloat} 9n {vfloat} 10n 0 308n 0 309n {vfloat} 569n {vfloat} 570n 0)
Rgp gp_s gp 100

.control
set num_threads=1
* 0.1 ns at most: gate and latch edges take a few tenths of a nanosecond
tran 20p 1140n 0 0.1n
set filetype=binary
write ls_core_flip.raw ls_on hold cmd vfl vl gn xdut.q xdut.qb
.endc
.end
