* vi: switched-capacitor V-I converter, cascode reference, gate low-pass and start-up aids
.subckt vi VDD VSS VREF VCM PH1 PH1B PH2 PH2B IB VB0F VB1F X

* switched capacitor
XS1 P PH1B VREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ PMOS for 1.3 V; about 1 ns on C01 at ss_cold
XS2 P PH2 X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NMOS for 0.5 V, 1.2 V of drive
XS3 X PH2B X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half of XS2, takes back the channel charge XS2 leaves on X
XC01 P VSS sky130_fd_pr__cap_mim_m3_1 w=7.81 l=7.81  $ 98 fC a cycle at Vref - VCM = 0.8 V
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF: each packet moves X by 45 mV, and X charges quickly at power-up

* PH1 is not used. A PMOS dummy on P would see only 0.5 V once XS2 closes,
* so it would hand its charge back to X and cancel nothing.

* bias from IB
XMB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9  $ five units for 10 uA
XMB2 VPB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit, 2 uA
XMB3 VPB VPB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ low overdrive leaves the tail 0.14 V of margin at ss_cold
XMT TAIL VPB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64  $ four times XMB3, 8 uA, so XCC slews in about 0.2 us

* input filter and loop-break resistor
XRIN X XS VSS sky130_fd_pr__res_high_po w=0.35 l=50  $ with XCIN, a 6 MHz pole that blunts the charge steps
XCIN XS VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ costs about 12 degrees at the 1.4 MHz UGF
XRG XS XG VSS sky130_fd_pr__res_high_po w=0.35 l=10  $ vi_ac injects across it; XG drives only the gate of XMP1

* OTA, X on the non-inverting side
XMP1 D1 XG TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ lvt for a 0.5 V input; wide, so TAIL stays low enough for XMT
XMP2 G VCM TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ matched to XMP1
XMN1 D1 D1 M1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide for a low VGS
XMN2 G D1 M2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to XMN1
XRM1 M1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=25  $ 0.1 V of degeneration at 4 uA raises the load's output resistance
XRM2 M2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=25  $ matched to XRM1

* compensation
XRZ G Z VSS sky130_fd_pr__res_high_po w=0.35 l=176  $ OTA gain at crossover, so it sets the UGF
XCC Z VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ zero near 0.5 MHz, so the slow closed-loop pole settles within 1 us

* G clamp and X start-up aid. While X is far below VCM the OTA pulls G down
* onto a follower that holds it about 0.25 V under its working level, so XCC
* never winds down to VSS. The follower's current, mirrored four times, charges
* X up to VCM. In operation G stays above the clamp and both are off.
XMPR GF VPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 50 nA
XMF1 GF GF GR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ level shift for XMF2
XMR GR GR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ replica of XMS, so the clamp tracks the corner
XMF2 CL GF G VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=2.0 ps=2.0  $ a quarter of XMF1, so it conducts only below GR
XPU CL VPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 50 nA holds CL at VDD, so XAX neither conducts nor leaks
XPA CL CL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ takes the clamp current
XAX X CL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four times XPA into X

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
* as its source-drain voltage. The drop follows I_REF, about 0.2 V at lock.
XRB VDD NB VSS sky130_fd_pr__res_high_po w=0.35 l=190  $ 190 kOhm times I_REF, so XM0R keeps 50 mV of saturation margin at ss_hot
XM1B VB1 VB1 NB VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ replica of XM1R at the same current

* gate low-pass, near 0.7 MHz
XRF0 VB0 VB0F VSS sky130_fd_pr__res_high_po w=0.35 l=100  $ keeps XCF0 at 1.5 pF; its noise is below that of VB0 itself
XCF0 VB0F VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27  $ to VDD, so supply steps reach gate and source alike; sets the ripple at 7 MHz
XRF1 VB1 VB1F VSS sky130_fd_pr__res_high_po w=0.35 l=100  $ as XRF0
XCF1 VB1F VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, since ripple on VB1F costs less than on VB0F

* Gate start-up aid. Both filter capacitors start at VDD, and the copies alone
* would slew them at I_REF for about 2 us. AID0 and AID1 pull VB0F and VB1F
* down until a detector on each conducts, then stay off in operation.
XD0 DET0 VB0F VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half of XM0R, so it trips about 50 mV above the final VB0F
XD1 DET1 VB1F VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ trips about 0.45 V below VDD; XMC2 slews the rest
XMB4 DET0 IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=2.0 ps=2.0  $ 1/16 of a 2 uA unit
XMB5 DET1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=2.0 ps=2.0  $ as XMB4
XI0P AID0 DET0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, so little current while DET0 moves slowly
XI0N AID0 DET0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XI0P
XI1P AID1 DET1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XI0P
XI1N AID1 DET1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XI0P
XA0 VB0F AID0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off with its gate at VSS in operation
XA1 VB1F AID1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XA0

* wiring
Cw1 X VSS 10f
Cw2 P VSS 3f
Cw3 G VSS 5f
Cw4 VB0F VSS 20f
Cw5 VB1F VSS 20f
Cw6 CL VSS 3f
Cw7 AID0 VSS 2f
Cw8 AID1 VSS 2f
.ends vi
