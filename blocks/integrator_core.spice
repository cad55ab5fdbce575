* Ramp integrator core, the drawn leaf: op-amp, C1, regulated-cascode mirror, dump buffer

* The loop benches break the op-amp input (INN) from the summing node (SUM) and the
* regulator's sense gate (MAG) from the mirror node (MA); the block ties each pair.
* INP is the op-amp's non-inverting input, which the offset store drives.
.subckt integrator_core VDD VSS VH VB0F VB1F RST RSTB RUN RUNB ARM IB RAMP SUM INN MA MAG INP

* bias
XMb0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ reference for every sink, 10 uA in
XMb1 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 20 uA, sets gm1 and the UGF with Cc
XMb2 RAMP IB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32  $ 150 uA, gm2 for the ladder without losing gain at RAMP = 1.3 V
XMb3 btail IB VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ 8 uA holds the dump node within 20 mV of VH
XMb4 rtail IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ 2 uA regulator tail
XMb5 fa IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ 2 uA follower
XMb6 fr IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ 2 uA follower

* op-amp first stage
XM1 d1 INN tail VSS sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74  $ large area for flicker, long for first-stage gain
XM2 o1 INP tail VSS sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74  $ matches XM1
XM3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ lvt and wide, so the pair keeps its V_DS at ss_cold
XM4 o1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches XM3

* op-amp output stage and compensation
XM5 RAMP o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2  $ low V_DSAT for gain with RAMP at 1.3 V
XRz o1 cz VSS sky130_fd_pr__res_high_po w=1.41 l=34  $ about 8 kOhm for phase margin at ff_hot; a larger value pushes the ss_cold crossover out; 1.41 um is a width the kit draws
XCc1 cz RAMP sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4  $ 1.5 pF with gm1 sets the UGF, 12 to 28 MHz over corners
XCc2 cz RAMP sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4

* C1, 10 pF in eight plates, the generator's largest being 30 um square
XC1a SUM RAMP sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XC1b SUM RAMP sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XC1c SUM RAMP sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XC1d SUM RAMP sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XC1e SUM RAMP sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XC1f SUM RAMP sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XC1g SUM RAMP sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XC1h SUM RAMP sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8

* reset switch and its half-size dummy
XMr1 SUM RSTB RAMP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt for drive at 1.3 V in ss
XMr2 SUM RST SUM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ takes back half the channel charge

* Start step: P sits at the dump level through reset and falls to VSS on ARM, a few cycles before RUN, which
* lifts RAMP by Cs/C1 times that level. Code 0 then lands at VH instead of one pre-roll lag of slope below it.
XCs SUM P sky130_fd_pr__cap_mim_m3_1 w=4.54 l=4.54  $ 44 fF against 9.96 pF lifts RAMP 5.8 mV, the pre-roll shortfall at tt
XMp1 P RSTB dump VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ small, charges P within reset
XMp2 P ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ small, the step need not be fast

* mirror source device and regulated cascode
XM0 MA VB0F VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same as the vi reference device
XMc mo vc MA VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same as the vi cascode

* steering
XMs1 SUM RUNB mo VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum size, little charge on the RUN edges
XMs2 dump RUN mo VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XMs1

* replica of the vi reference
XM0r ra VB0F VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same as XM0
XMcr rd VB1F ra VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same as XMc
XMdr rd rd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ puts the replica drain near VB0F

* regulator: lvt followers shift both sense nodes down so the pair output reaches the cascode gate
XMf1 VDD MAG fa VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt for a small level shift
XMf2 VDD ra fr VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XMf1
XMg1 rm fr rtail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide for low offset between the V_SD
XMg2 vc fa rtail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XMg1
XMg3 rm rm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt lets vc rise to the ff level
XMg4 vc rm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XMg3
XCg vc VDD sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.4 pF dominant pole, well below the MA pole

* dump buffer, unity gain on VH
XMd1 bm VH btail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small, offset only moves the dump level
XMd2 dump dump btail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XMd1
XMd3 bm bm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt for room at 1.3 V in ss
XMd4 dump bm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XMd3
XCd dump VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF for phase margin and the RUN edges

.ends integrator_core
