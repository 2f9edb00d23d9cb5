* xlat_edges: translator alone into its shifter, both edges, the core absent and held by hold
.include cells/mantx_ls_shift.spice

* supplies through 1 ohm, VFL from VL through 10 ohm. VL and VFL rise over 1 us with the core absent;
* the core follows over 1 us from 2 us
Vvl   vl_s  0 pwl(10n 0 1.01u {vl})
Rvl   vl_s  vl 1
Vvfl  vfl_s vl_s pwl(10n 0 1.01u {vfloat})
Rvfl  vfl_s vfl 10
Vvdd  vdd_s 0 pwl(2u 0 3u {vdd})
Rvdd  vdd_s vdd 1

* control: 1.8 V, 200 ps edges through 200 ohm. Two pulses from 3.5 us, one while hold is high (4.8 us),
* one after hold has fallen again (5.5 us)
Vin in_s 0 pwl(3.5u 0 3.5002u {vdd} 3.8u {vdd} 3.8002u 0 4.1u 0 4.1002u {vdd} 4.4u {vdd} 4.4002u 0
+ 4.8u 0 4.8002u {vdd} 5u {vdd} 5.0002u 0 5.5u 0 5.5002u {vdd} 5.8u {vdd} 5.8002u 0)
Rin in_s in 200

* hold: high from 4.6 to 5.3 us, from mantx_vlsw's 2 um inverter (about 2 kohm at VL) with its edges as
* the vlsw_cycle bench sees them: 0.6 ns rising, 6 ns falling
Vhold hold_s 0 pwl(4.6u 0 4.6006u {vl} 5.3u {vl} 5.306u 0)
Rhold hold_s hold 2k

Xdut in a ab vdd vl 0 hold mantx_xlat

* next stage: the low-side shifter (pull-downs, protection PMOS, latch) on a, ab and hold, 20 fF of
* wire on each input
Cw_a  a  0 20f
Cw_ab ab 0 20f
Xshift a ab q qb vfl vl 0 hold mantx_ls_shift

.control
set num_threads=1
* 0.1 ns at most: the translator's edges take a few tenths of a nanosecond
tran 20p 6u 0 0.1n uic
set filetype=binary
write xlat_edges.raw
.endc
.end
