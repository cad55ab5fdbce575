* vi: switched-capacitor V-I converter, cascode reference and gate low-pass
.subckt vi VDD VSS VREF VCM PH1 PH1B PH2 PH2B IB VB0F VB1F X

* switched capacitor
XS1 P PH1B VREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ PMOS for 1.3 V; about 1 ns on C01 at ss_cold
XS2 P PH2 X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NMOS for 0.5 V, 1.2 V of drive
XS3 X PH2B X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half of XS2, takes back the channel charge XS2 leaves on X
XC01 P VSS sky130_fd_pr__cap_mim_m3_1 w=7.81 l=7.81  $ 98 fC a cycle at Vref - VCM = 0.8 V
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ each charge packet moves X by 25 mV

* PH1 is not used. A PMOS dummy on P would see only 0.5 V once XS2 closes,
* so it would hand its charge back to X and cancel nothing.

* bias from IB
XMB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9  $ five units for 10 uA
XMB2 VPB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit, 2 uA
XMB3 VPB VPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low overdrive leaves the tail 0.09 V of margin at ss_cold
XMT TAIL VPB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ twice XMB3, 4 uA tail

* input filter and loop-break resistor
XRIN X XS VSS sky130_fd_pr__res_high_po w=0.35 l=50  $ with XCIN, a 6 MHz pole that blunts the charge steps
XCIN XS VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ far above the UGF, so it costs under 5 degrees
XRG XS XG VSS sky130_fd_pr__res_high_po w=0.35 l=10  $ vi_ac injects across it; XG drives only the gate of XMP1

* OTA, X on the non-inverting side
XMP1 D1 XG TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt for a 0.5 V input; long for output resistance
XMP2 G VCM TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to XMP1
XMN1 D1 D1 M1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide for a low VGS
XMN2 G D1 M2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to XMN1
XRM1 M1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50  $ degeneration raises the load's output resistance
XRM2 M2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50  $ matched to XRM1

* compensation
XRZ G Z VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ OTA gain at crossover, so it sets the UGF
XCC Z VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ zero near 160 kHz, a third of the UGF

* sink and its copies
XMS X G SS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt keeps G low for XMP2; small gate keeps the pole at G high
XRS SS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100  $ cuts gm and flicker noise, yet 2.4 uA at 20 MHz still fits under X
XMC1 VB0 G SC1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of XMS
XRC1 SC1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100  $ copy of XRS
XMC2 VB1 G SC2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of XMS
XRC2 SC2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100  $ copy of XRS

* cascode reference
XM0R N0 VB0 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same as the integrator's source device
XM1R VB0 VB1 N0 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same as the integrator's cascode

* VB1 sits one drop of XRB below a replica of XM1R, so XM0R keeps that drop
* as its source-drain voltage. The drop follows I_REF, about 0.17 V at lock.
XRB VDD NB VSS sky130_fd_pr__res_high_po w=0.35 l=165  $ 165 kOhm times I_REF
XM1B VB1 VB1 NB VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ replica of XM1R at the same current

* gate low-pass, 0.6 to 0.9 MHz over corners
XRF0 VB0 VB0F VSS sky130_fd_pr__res_high_po w=0.35 l=100  $ keeps XCF0 near 2 pF; its noise is below that of VB0 itself
XCF0 VB0F VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ to VDD, so supply steps reach gate and source alike
XRF1 VB1 VB1F VSS sky130_fd_pr__res_high_po w=0.35 l=100  $ as XRF0
XCF1 VB1F VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ as XCF0

* wiring
Cw1 X VSS 10f
Cw2 P VSS 3f
Cw3 G VSS 5f
Cw4 VB0F VSS 20f
Cw5 VB1F VSS 20f
.ends vi
