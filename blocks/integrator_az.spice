* Offset store of the integrator op-amp: Caz in the non-inverting input's path

* In reset INP sits on VH and A on RAMP, which the op-amp holds at VH plus its offset, so Caz takes the offset.
* The wide path settles the reset step, and the narrow one leaves a band of about 0.5 MHz for the last part of
* reset. RST opens INP, which fixes the stored charge; ARM then moves A to VH, so INP sits at VH less the offset
* and RAMP at VH before RUN steers the current.
.subckt integrator_az VDD VSS VH RST RSTB WIDE WIDEB ARM ARMB RAMP INP

* store, 10 pF in eight of C1's plates
XCaz1 INP A sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8  $ kT/C 20 uV at 27 C; a larger store would cost the wide phase more of its reset-loop margin at ff_hot
XCaz2 INP A sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XCaz3 INP A sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XCaz4 INP A sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XCaz5 INP A sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XCaz6 INP A sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XCaz7 INP A sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XCaz8 INP A sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8

* INP to VH in reset, with its dummy; its opening sets the stored charge
XMa1 INP RSTB VH VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ wide, so INP stays on VH while RAMP moves A
XMa1d INP RST INP VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ under half size, trimmed at tt with the kit buffers: XMa1 hands INP under half its charge

* wide path, A to RAMP while WIDE
XMa2 A WIDEB RAMP VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ settles Caz from the reset step within WIDE at ss_hot; wider costs the reset loop's phase margin at ff_hot
XMa2d A WIDE A VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ half size

* narrow path, A to RAMP through the rest of reset
XRn A an VSS sky130_fd_pr__res_high_po w=0.69 l=53  $ about 34 kOhm with Caz, 0.5 MHz; a poly resistor moves less over the corners than a long switch
XMa4 an RSTB RAMP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ a few kOhm, small beside XRn
XMa4d an RST an VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ half size

* A to VH from ARM to the end of the ramp
XMa3 A ARMB VH VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ wide, so its thermal noise on INP stays small; settles A within a few ns
XMa3d A ARM A VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ half size, since A floats in calibrate

* wire loads
Cw1 INP VSS 5f
Cw2 A VSS 10f
.ends integrator_az
