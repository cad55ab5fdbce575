* Ramp path frozen at the end of the ramp, SENSE at the ladder's far end, for the noise benches
* Bench-only: a kit poly resistor of 1/(f0 C01) from VREF to X stands in for the switched capacitor (C01's switches
* open), 0.8 V in series with 1 MH across C1 carries I_REF so RAMP sits near 0.5 V, and an inductor gives the
* offset store's INP VH's level. The inductors are open in band.

.subckt ramp_path VDD SENSE rlen=1262
Vddc vddc 0 {vdd}

* references through 200 ohm with 100 pF
Vvh_s vh_s 0 1.3
Rvh vh_s vh 200
Cvh vh 0 100p
Vvcm_s vcm_s 0 0.5
Rvcm vcm_s vcm 200
Cvcm vcm 0 100p
Vvref_s vref_s 0 1.3
Rvref vref_s vref 200
Cvref vref 0 100p

* RUN on, RST off, C01's switches open
Vhi hi 0 {vdd}
Vlo lo 0 0

Xbias VDD 0 ib_int ib_err ib_vi ib_vco bias
XMvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stands for the VCO's bias input
XMerr ib_err ib_err 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ stands for the error amplifier's, which the state gets from its own source
Xvi VDD 0 vref vcm lo hi lo hi ib_vi vb0f vb1f x vi
Xint VDD 0 vh vb0f vb1f lo hi lo hi hi lo hi lo ib_int ramp integrator
Xload ramp SENSE vddc 0 vddc vsig vbn column_load
Ibn vddc vbn 2u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsig vsig 0 0.9

Xrsc vref x 0 sky130_fd_pr__res_high_po w=0.5 l={rlen}
Vend xint.sum endp 0.8
Lend endp ramp 1e6
Linp xint.inp vh 1e6
.ends ramp_path
