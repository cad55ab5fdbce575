* bias: beta-multiplier current reference with start-up
.subckt bias VDD VSS IB_INT IB_ERR IB_VI IB_VCO

* core
XM1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L so the core current follows R, not output conductance
XM2 VP VN NS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ four units of XM1 set the drop across XR
XR NS VSS VSS sky130_fd_pr__res_high_po w=0.5 l=40  $ sets 2.5 uA a branch at tt
XM3 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of every PMOS mirror here
XM4 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to XM3

* start-up
XM5 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, its current is the only cost of start-up
XM6 SU VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong enough to hold SU near VSS at the smallest VN
XM7 VP SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ kicks XM3 on while the core is dead

* outputs
XM8 IB_INT VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ four units for 10 uA
XM9 IB_ERR VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ as XM8
XM10 IB_VI VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ as XM8
XM11 IB_VCO VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ as XM8

* wiring
Cw1 VP VSS 15f
Cw2 IB_INT VSS 20f
Cw3 IB_ERR VSS 20f
Cw4 IB_VI VSS 20f
Cw5 IB_VCO VSS 20f
.ends bias
