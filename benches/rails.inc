* rails.inc: bench supplies and CMUT load, shared by the decks that hold the rails
* steady (every deck but powerup.sp). Node names are the ones mantx/post.py reads.
* Supplies ("Supplies in benches"): VDDH, VL and the core through 1 ohm each (board and bond); each
* floating rail from a source referred to its own reference rail, through 10 ohm. The series resistors
* are noiseless (noisy=0), as the noise bench needs; transient benches are unaffected.
Vvddh vddh_s 0 {vddh}
Rvddh vddh_s vddh 1 noisy=0
Vvl   vl_s   0 {vl}
Rvl   vl_s   vl 1 noisy=0
Vvdd  vdd_s  0 {vdd}
Rvdd  vdd_s  vdd 1 noisy=0
Vvfh  vddh_s vfh_s {vfloat}
Rvfh  vfh_s  vfh 10 noisy=0
Vvfl  vfl_s  vl_s {vfloat}
Rvfl  vfl_s  vfl 10 noisy=0
* CMUT, Butterworth-Van Dyke ("Load"): C0 12 pF parallel to Rm 29.5 kohm, Lm 2.606 mH, Cm 3 pF
* (15 pF at low frequency, series resonance 1.80 MHz, Q = 1); Rm noiseless for the noise bench
C0  out 0 12p
Rm  out cm1 29.5k noisy=0
Lm  cm1 cm2 2.606m
Cm  cm2 0 3p
