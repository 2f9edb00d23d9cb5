* rx.inc: the bench's receiver, not part of the IP; each deck places it at rx with its supply rxsup
* A voltage-mode amplifier's input, 0.5 pF and the gate of a kit 1.8 V NMOS, held at its working bias
* rx_bias through a bias element of kit devices. rx_bias carries only the restore's charge. Sources,
* divider and drain load are noiseless, as the supplies are.
.subckt bench_receiver rx rx_bias rxsup

* working bias, 0.6 V
Rrb1 rxsup rx_bias 1.2k noisy=0
Rrb2 rx_bias 0 600 noisy=0

* input stage
Crx rx 0 0.5p
XMin rxd rx 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5
Rrxd rxsup rxd 20k noisy=0

* bias element, about 10 Mohm: a PMOS 0.42 x 20 um at zero VDS, its gate set by a replica that carries
* 7 nA in saturation (10.6 to 12.5 Mohm over the corners, 0 to 85 C). In moderate inversion it still
* passes 3.3 nA at 50 mV, against the IP's 1.5 nA of leakage into rx at ff; a weak-inversion element of
* the same resistance passes no more than its own 3 nA, and one at a fixed gate voltage spreads from
* 0.1 to 5 Gohm over the corners
Ibias rxg 0 7n
XMbr  rxg rxg rx_bias rx_bias sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XMb   rx  rxg rx_bias rx_bias sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
Cbias rxg rx_bias 10p
.ends bench_receiver
