* out_stage: output stage alone, driven by both pre-drivers at 1.8 MHz into the CMUT (row out_stage)
.include cells/mantx_hs_drv.spice
.include cells/mantx_ls_drv.spice

* supplies and CMUT load (specification, "Supplies in benches" and "Load")
.include benches/rails.inc

* floating-rail decoupling, as in mantx_driver
XCdh vddh vfh sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
XCdl vfl  vl  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11

* latch nodes q of both shifters, between their own rails, 0.5 ns edges through 1 kohm (about the
* latch PMOS's on-resistance). q low turns its side on. MP turns on at 20 ns (output to VDDH); from
* 200 ns, three transmit pulses at 1.8 MHz (555.6 ns), 10 ns between one side off and the other on.
Vqh0 qh_a vfh  pulse({vfloat} 0 20n 0.5n 0.5n 10u 20u)
Vqh1 qh_s qh_a pulse(0 {vfloat} 200n 0.5n 0.5n 276.6n 555.6n 3)
Rqh  qh_s qh 1k
Vql  ql_s vl   pulse({vfloat} 0 210n 0.5n 0.5n 256.6n 555.6n 3)
Rql  ql_s ql 1k

* pre-drivers as in the driver
Xhsdrv qh gp vddh vfh mantx_hs_drv
Xlsdrv ql gn vfl vl mantx_ls_drv

* output stage; MN's source through 1 ohm to VL (the closed VL switch), output current sensed
Xdut gp gn dout vddh vls mantx_out
Rsw  vls vl 1
Vout dout out 0

.control
set num_threads=1
* 0.1 ns at most over the edges (design review L2)
tran 20p 1900n 0 0.1n
set filetype=binary
write out_stage.raw qh ql gp gn out vddh vfh vfl vl vls i(vout)
.endc
.end
