* Offset store of the integrator op-amp: Caz in the non-inverting input's path

* In reset INP sits on VH and A on RAMP, which the op-amp holds at VH plus its offset, so Caz takes the offset.
* RST opens both sides, and at the RUN edge A moves to VH, which puts INP at VH less the offset and RAMP at VH.
.subckt integrator_az VDD VSS VH RST RSTB RUN RUNB RAMP INP

* store
XCaz1 INP A sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8  $ 5 pF in four of C1's plates: 29 uV of kT/C, and the input gate takes a tenth of the step at most
XCaz2 INP A sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XCaz3 INP A sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XCaz4 INP A sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8

* INP to VH in reset, with its half-size dummy; its opening sets the stored level
XMa1 INP RSTB VH VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low resistance against S2, so little of RAMP reaches INP while A tracks it
XMa1d INP RST INP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ takes back half the channel charge

* A to RAMP in reset
XMa2 A RSTB RAMP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 9 kOhm at ss_cold: settles Caz within reset and keeps the positive path through Caz small
XMa2d A RST A VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half size

* A to VH from the RUN edge to the end of the ramp
XMa3 A RUNB VH VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ settles the step on INP in a few ns of the pre-roll
XMa3d A RUN A VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ A floats in calibrate: keeps its kick off RAMP

* wire loads
Cw1 INP VSS 5f
Cw2 A VSS 5f
.ends integrator_az
