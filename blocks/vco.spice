* gabramp VCO: current-starved ring and two-phase non-overlapping clock

* starved inverter of the ring
.subckt vco_stage VDD VSS A Y VBP VBN
XMPS VP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 1:1 copy of XMPD, lvt for headroom
XMP Y A VP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ switch, small so the gate loads set the node capacitance
XMN Y A VN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch
XMNS VN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1 copy of XMND
XCN VSS Y VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=1.9 ad=0.551 as=0.551 pd=4.38 ps=4.38  $ gate load rather than MIM, whose corner spread would add to that of XRV and widen K/f0
XCP VDD Y VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=1.9 ad=0.551 as=0.551 pd=4.38 ps=4.38  $ gate load for the rising half
.ends vco_stage

* first buffer after the ring
.subckt vco_invs VDD VSS A Y
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long L limits the crowbar current of the slow ring edge
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long L limits the crowbar current
.ends vco_invs

* logic inverter
.subckt vco_inv VDD VSS A Y
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, balanced edges
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
.ends vco_inv

* delay inverter for the non-overlap gap
.subckt vco_dly VDD VSS A Y
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ weak drive, about 0.5 ns a stage with its 10 fF, so the gap stays above 1 ns at ff_hot
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long L
XC Y VSS sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24  $ 10 fF
.ends vco_dly

* phase driver
.subckt vco_drv VDD VSS A Y
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sub-ns edges into 50 fF of switch gates
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sub-ns edges into 50 fF
.ends vco_drv

* two-input NOR
.subckt vco_nor VDD VSS A B Y
XMPA M A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair, twice the inverter width
XMPB Y B M VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
.ends vco_nor

* VCO
.subckt vco VDD VSS VFB IB PH1 PH1B PH2 PH2B

* bias and floor current
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA from the bias block, wide so IB sits near 0.7 V
XMF VBP IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 0.6 uA floor keeps the ring running at low VFB

* V-I converter
XMV VBP VFB SV VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ lvt, weak inversion, so VFB - VGS sets K/f0 near 2 /V
XRV SV VSS VSS sky130_fd_pr__res_high_po w=0.35 l=108  $ 100 kOhm, 5 uA at the lock VFB
XMPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ lvt diode keeps XMV out of triode up to VFB = 1.25 V
XMPN VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ copy into the NMOS diode
XMND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sets the NMOS starve gates

* ring
Xs1 VDD VSS R5 R1 VBP VBN vco_stage
Xs2 VDD VSS R1 R2 VBP VBN vco_stage
Xs3 VDD VSS R2 R3 VBP VBN vco_stage
Xs4 VDD VSS R3 R4 VBP VBN vco_stage
Xs5 VDD VSS R4 R5 VBP VBN vco_stage

* buffer
Xb1 VDD VSS R5 CKA vco_invs
Xb2 VDD VSS CKA CK vco_inv
Xb3 VDD VSS CK CKB vco_inv

* non-overlap: each phase waits for the other's output, delayed
Xn1 VDD VSS CK D2 N1 vco_nor
Xn2 VDD VSS CKB D1 N2 vco_nor
Xo1 VDD VSS N1 PH1B vco_drv
Xo2 VDD VSS PH1B PH1 vco_drv
Xo3 VDD VSS N2 PH2B vco_drv
Xo4 VDD VSS PH2B PH2 vco_drv
Xd1 VDD VSS PH1 E1 vco_dly
Xd2 VDD VSS E1 D1 vco_dly
Xd3 VDD VSS PH2 E2 vco_dly
Xd4 VDD VSS E2 D2 vco_dly

* wiring
CwVFB VFB VSS 5f
CwPH1 PH1 VSS 10f
CwPH1B PH1B VSS 10f
CwPH2 PH2 VSS 10f
CwPH2B PH2B VSS 10f
.ends vco
