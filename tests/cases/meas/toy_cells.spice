* Test stand-in for an output stage, for the measurement tests only (not a circuit of the IP).
* The output and the two output gates are ideal PWL waveforms with known timing; two kit devices and a
* pull-down hang on them so that the stress measurement sees real transistors. Times (ns), tt rails:
*   out:  3.3 -> 9.0 over 13.1..25.1, 9.0 -> 3.3 over 102.1..107.1,
*         3.3 -> 9.0 over 212.1..222.1, 9.0 -> 3.3 over 303.1..309.1
*   gp:   9.0 -> 5.7 over 11..12 and 211..212; 5.7 -> 9.0 over 91..92 and 291..292 (PMOS on below 8.5 V)
*   gn:   3.3 -> 6.75 over 101..102 and 295..296; 6.75 -> 3.3 from TGNOFF (191) and 391 (NMOS on above 3.8 V)
*   hv:   0 -> 9.5 -> 0 on the pull-down's drain (its largest VDS, 9.5 V)
.subckt toy_stage out gp gn vddh vl
vout out 0 pwl(0 3.3 13.1n 3.3 25.1n 9 102.1n 9 107.1n 3.3 212.1n 3.3 222.1n 9 303.1n 9 309.1n 3.3)
vgp gp 0 pwl(0 9 11n 9 12n 5.7 91n 5.7 92n 9 211n 9 212n 5.7 291n 5.7 292n 9)
vgn gn 0 pwl(0 3.3 101n 3.3 102n 6.75 191n 6.75 192n 3.3 295n 3.3 296n 6.75 391n 6.75 392n 3.3)
vhv hv 0 pwl(0 0 150n 0 160n 9.5 170n 9.5 180n 0)
xmp out gp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
xmn out gn vl vl sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1 hv 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
.ends toy_stage
