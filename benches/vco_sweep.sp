vco_sweep: f0 of the VCO alone at one VFB, from a supply ramp, with vi's switch gates as its load
.include $ROOT/blocks/bias.spice
.include $ROOT/blocks/vco.spice

.param vfb=0.85

Vdd vdd 0 pwl(0 0 0.3u {vdd})
Vfb vfb 0 {vfb}
Xbias vdd 0 ib_int ib_err ib_vi ib_vco bias
Xvco vdd 0 vfb ib_vco ph1 ph1b ph2 ph2b vco

* vi's switch gates as the load
Cph1 ph1 0 20f
Cph2 ph2 0 20f
Cph1b ph1b 0 20f
Cph2b ph2b 0 20f

* other bias outputs into their diodes
XMd1 ib_int ib_int 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2 ib_err ib_err 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd3 ib_vi ib_vi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
tran 0.1n 4u
wrdata vco_sweep.txt v(ph1)
.endc
.end
