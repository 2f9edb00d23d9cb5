* outdev: the output stage alone, biased statically; prints each output device's saturation current
* and on-resistance at the corner (design review R1: sized by saturation current, at least 14 mA at
* VGS 3.135 V at ss and ss_cold; on-resistance at most 200 ohm for the receive noise). Printed only.
.include cells/mantx_hs_core.spice
.include cells/mantx_ls_core.spice
.include cells/mantx_driver.spice
.include cells/mantx_hs_shift.spice
.include cells/mantx_ls_shift.spice
.include cells/mantx_keep.spice
.include cells/mantx_rxsw.spice

* MP: gate one floating swing below VDDH (VGS = -vfloat), drain at mid-swing (saturation) or 0.1 V
* below VDDH (on-resistance); MN likewise from VL. Separate copies, each with the other device off.
Vh  h 0 {vddh}
Vl  l 0 {vl}
Vgp gp 0 {vddh-vfloat}
Vgn gn 0 {vl+vfloat}
Vmid1 o1 0 {(vddh+vl)/2}
Vmid2 o2 0 {(vddh+vl)/2}
Vlin1 o3 0 {vddh-0.1}
Vlin2 o4 0 {vl+0.1}
Xps gp l  o1 h l mantx_out
Xns h  gn o2 h l mantx_out
Xpr gp l  o3 h l mantx_out
Xnr h  gn o4 h l mantx_out

.control
set num_threads=1
op
let mp_idsat_ma = 1000*i(Vmid1)
let mn_idsat_ma = -1000*i(Vmid2)
let mp_ron_ohm = 0.1/i(Vlin1)
let mn_ron_ohm = -0.1/i(Vlin2)
print mp_idsat_ma mn_idsat_ma mp_ron_ohm mn_ron_ohm
.endc
.end
