* Offset store of the integrator op-amp: Caz in the non-inverting input's path

* In reset INP sits on VH and A on RAMP, which the op-amp holds at VH plus its offset, so Caz takes the offset.
* RST opens both sides, and at the RUN edge A moves to VH, which puts INP at VH less the offset and RAMP at VH.
.subckt integrator_az VDD VSS VH RST RSTB RUN RUNB RAMP INP

* store
XCaz1 INP A sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8  $ 5 pF in four of C1's plates: 29 uV of kT/C, and the input gate leaves under 2 % of the offset
XCaz2 INP A sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XCaz3 INP A sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XCaz4 INP A sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8

* INP to VH in reset, with its half-size dummy; its opening sets the stored level
XMa1 INP RSTB VH VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ wide against XMa2, so little of RAMP reaches INP through Caz in reset
XMa1d INP RST INP VDD sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35 ad=1.6 as=1.6 pd=11.58 ps=11.58  $ a little under half size: XMa1 hands INP under half its charge, and INP and A both float in hold

* A to RAMP in reset
XMa2 A RSTB RAMP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ narrow, so only a few percent of RAMP reaches INP through Caz, yet Caz settles within reset
XMa2d A RST A VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ half size

* A to VH from the RUN edge to the end of the ramp
XMa3 A RUNB VH VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ wide, so its thermal noise on INP stays small; settles the step on INP within a few ns
XMa3d A RUN A VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ half size, since A floats in calibrate

* wire loads
Cw1 INP VSS 5f
Cw2 A VSS 5f
.ends integrator_az
