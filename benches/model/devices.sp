* model devices: output PMOS and NMOS at full gate drive, their VDS and VGS sweeps and the output's capacitance

* Each device in copies of mantx_out with the other device held off. VDS sweeps 0 to 6.1 V (past the
* widest swing, 6.035 V at ff) with the gate one floating swing beyond the source; VGS sweeps 0 to
* 3.5 V with the drain at mid-swing. The fit reads each sweep up to the corner's own swing. Sources are
* ideal, with no supply resistance, so that each sweep reads the device alone.
Vh h 0 {vddh}
Vl l 0 {vl}
Vgpoff gpoff 0 {vddh}
Vgnoff gnoff 0 {vl}

* MP: VSD = V(h) - V(pd), VSG = V(h) - V(pg)
Vpsd h pd 0
Vpg h pg {vfloat}
Xmpd pg gnoff pd h l mantx_out
Vpmid h pm {(vddh-vl)/2}
Vpsg h pgs 0
Xmpg pgs gnoff pm h l mantx_out

* MN: VDS = V(nd) - V(l), VGS = V(ng) - V(l)
Vnds nd l 0
Vng ng l {vfloat}
Xmnd gpoff ng nd h l mantx_out
Vnmid nm l {(vddh-vl)/2}
Vngs ngs l 0
Xmng gpoff ngs nm h l mantx_out

* output capacitance: both devices off, output at mid-swing, 1 V ac
Vco co 0 dc {(vddh+vl)/2} ac 1
Xco gpoff gnoff co h l mantx_out

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* VDS sweeps at full gate drive, 10 mV steps
dc Vpsd 0 6.1 0.01
wrdata model_mp_vds.txt i(Vpsd)
dc Vnds 0 6.1 0.01
wrdata model_mn_vds.txt i(Vnds)
* VGS sweeps, drain at mid-swing
dc Vpsg 0 3.5 0.01
wrdata model_mp_vgs.txt i(Vpmid)
dc Vngs 0 3.5 0.01
wrdata model_mn_vgs.txt i(Vnmid)
* capacitance at 1 MHz
ac lin 1 1meg 1meg
wrdata model_cout.txt i(Vco)
echo MODEL_DEVICES_DONE
.endc
.end
