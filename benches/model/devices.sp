* model devices: output PMOS and NMOS at full gate drive, their VDS and VGS sweeps, the output's capacitance and the keeper
.include cells/mantx_hs_shift.spice
.include cells/mantx_ls_shift.spice
.include cells/mantx_keep.spice
.include cells/mantx_rxsw.spice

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

* output capacitance: both devices off, output at mid-swing, 1 V ac, with the keeper cell and the receive
* path as in transmit (keep, restore and rx_on low: the DC-block switch open, the clamp holding the
* block's far end)
Vco co 0 dc {(vddh+vl)/2} ac 1
Xco gpoff gnoff co h l mantx_out
Vfh h fh {vfloat}
Vfl fl l {vfloat}
Vdd dd 0 {vdd}
Rrxo rxo 0 10meg
Xcokp 0 0 l co codc coak h fh l dd 0 mantx_keep
Xcorx codc rxo 0 0 0 0 0 l coak fl l dd 0 mantx_rxsw

* keeper: keep high, the output 0.1 V below VDDH; the hand-over held off (ar low, abr at VL)
Vkon kon 0 {vdd}
Vko h ko 0.1
Xkp kon 0 l ko kdc kak h fh l dd 0 mantx_keep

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
* keeper current at 0.1 V
dc Vko 0.1 0.1 0.1
wrdata model_keep.txt i(Vko)
echo MODEL_DEVICES_DONE
.endc
.end
