* mantx_out: push-pull output stage
.subckt mantx_out gp gn out vddh vl

* Size both by saturation current (design review R1): at least 14 mA at VGS 3.135 V at ss and ss_cold
* slews ~12.5 pF through half the 5.4 V swing in 2.5 ns. Fingers share diffusion: ad = as = 0.3 W,
* pd = ps = W + 0.6 per finger.
* MP: 10 x 15 um = 150 um at L 0.5 um (~0.1 mA/um at ss, 85 C)
XMP out gp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 m=10 ad=4.5 as=4.5 pd=15.6 ps=15.6
* MN: 6 x 10 um = 60 um at L 0.5 um (~0.25 mA/um at ss, 85 C); source and p-well at vl, fed through
* mantx_vlsw
XMN out gn vl   vl   sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=6  ad=3 as=3 pd=10.6 ps=10.6
.ends mantx_out
