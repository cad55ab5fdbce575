* gabramp error amplifier: two-stage OTA with its sampling network

* two-stage Miller OTA, folded-cascode first stage, INN inverting
.subckt erramp_ota VDD VSS INP INN OUT IB

* bias
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA from the bias block, wide so IB sits near 0.7 V
XM5 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16  $ 25 uA tail, its gm/Id in the pair settles XFR at ss_hot
XMBP VBPC IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA sets VBP, and VBPC through XRBP
XRBP VBP VBPC VSS sky130_fd_pr__res_high_po w=0.35 l=42  $ 43 kOhm: more would push XMBP out of saturation at ss_cold, less would take XM3's at ff_hot
XMPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same density as the top sources, so they mirror it
XMBN VBNC VBPF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA into the NMOS cascode bias leg
XRBN VBNC NG VSS sky130_fd_pr__res_high_po w=0.35 l=86  $ 80 kOhm, 0.3 V across the bottom mirror above its 0.1 V of degeneration
XRF VBP VBPF VDD sky130_fd_pr__res_high_po w=0.35 l=215  $ 200 kOhm, with XCF a pole near 0.8 MHz on the PMOS source gates
XCF VBPF VDD sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF, keeps the bias legs' noise out of XM14, which has no mirror partner to cancel it
XMND NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same density as XM9

* input pair
XM1 F1 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=43.16 ps=64.74  $ weak inversion, high gm/Id for low input noise against a large CC
XM2 F2 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=43.16 ps=64.74  $ matches XM1

* folded cascode
XM3 F1 VBPF VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=2 nf=2 ad=6.38 as=6.38 pd=45.16 ps=45.16  $ 27.5 uA, so each folded branch keeps 2.5 uA at full slew
XM4 F2 VBPF VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=2 nf=2 ad=6.38 as=6.38 pd=45.16 ps=45.16  $ matches XM3
XM7 D1 VBPC F1 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 15 uA, short and wide: its low V_SG leaves room for both XM3 and XMBP at ss_cold
XM8 O1 VBPC F2 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ matches XM7
XM11 D1 VBNC S1 VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ wide-swing cascode, 15 uA
XM12 O1 VBNC S2 VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matches XM11
XM9 S1 D1 R1 VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ long L for output resistance and matching
XM10 S2 D1 R2 VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matches XM9

XR9 R1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=23.4  $ 11 kOhm, 0.1 V halves the mirror's noise current and cuts its flicker
XR10 R2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=23.4  $ matches XR9

* second stage
XM13 OUT O1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ its gm sets the second pole with the island load
XM14 OUT VBPF VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74  $ 40 uA, wide so it stays saturated with OUT at 1.3 V and VDD at 1.71 V

* Miller compensation
XCC1 O1 NZ sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5  $ five of 1.2 pF: 6 pF narrows the sampled noise band and still settles XFR at ss_hot
XCC2 O1 NZ sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCC3 O1 NZ sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCC4 O1 NZ sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCC5 O1 NZ sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XRZ NZ OUT VSS sky130_fd_pr__res_high_po w=0.35 l=3  $ about 3 kOhm, left-half-plane zero above the crossover; less peaks the sampled noise

Cw1 O1 VSS 5f
.ends erramp_ota

* switches and capacitors around the OTA, ISL is the island
.subckt erramp_net VDD VSS SENSE VL VR AZ AZB TRK TRKB XFR XFRB PRE PREB FINE FINEB VPRE VFB ISL OUT

* The PMOS switches on the island, ISX and PARK are standard Vt. In fine the XFR edge lifts the island to within
* 70 mV of a 1.71 V supply, where a 4 um lvt switch with its gate at VDD leaks about 0.1 uA at ff and 85 C.

* auto-zero switch and its dummy
XMAZ OUT AZB ISL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ the on-resistance of an lvt 4/0.35 at 1.3 V at ss_cold, so the island's RC stays well above the crossover
XMAZD ISL AZ ISL VDD sky130_fd_pr__pfet_01v8 w=3.7 l=0.2 ad=1.073 as=1.073 pd=7.98 ps=7.98  $ a little under half of XMAZ, takes back its channel charge at the sampling edge and centres the residual

* C4x's island plate: with AZ in acquisition, always in fine
XMSA ISX AZB ISL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ opens at the sampling edge, so small; settles ISX and PARK within reset
XMSAD ISL AZ ISL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as large as XMSA: in fine all of its charge lands on the island, and in acquisition the share on ISX returns to VFB almost whole at AZ closing
XMSF ISX FINEB ISL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ carries C4x's feedback current in fine, switches only while AZ holds the island
XMPK ISX FINE PARK VDD sky130_fd_pr__pfet_01v8 w=16 l=0.2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ joins the parking capacitor in acquisition; wide, or ISX and PARK part in the transfer and leave a slow tail
XMPR PARK FINEB VR VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ rests PARK on VR in fine, slow is enough

* tracking switch
XMTN N2 TRK SENSE VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ R*C2 under 2 ns at 0.5 V at ss_cold
XMTP N2 TRKB SENSE VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ carries the top of the ramp

* near plate to VL
XMVL N2 XFR VL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small charge, and its standard Vth opens it after the output switch

* output switch
XMXN OUT XFR VFB VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.35 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ wide against the 5 pF that C4x and its parking capacitor hang on VFB in acquisition
XMXP OUT XFRB VFB VDD sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 ad=2.436 as=2.436 pd=17.38 ps=17.38  $ 4x XMXN, whose overdrive is the larger near the lock VFB, so the two charges nearly cancel
XMXND VFB XFRB VFB VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.35 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ half of XMXN, VFB's share of its charge
XMXPD VFB XFR VFB VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ half of XMXP

* preset switch
XMPN VPRE PRE VFB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 4 us of preset allows a weak switch, long L for low leakage
XMPP VPRE PREB VFB VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long L for low leakage

* capacitor network
XC2 ISL N2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ two of 1 pF: the kT/C of both samples, referred to V_end, falls as C2 grows
XC2B ISL N2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC3 ISL VR sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2  $ 0.25 pF offset store, small because C_tot/C2 multiplies the island noise
XC4 ISL VFB sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, with C4x and its parking capacitor sets the acquisition gain near 0.66

* tracking capacitor C4x, its island plate ISX and its parking capacitor on PARK
* In acquisition ISX and PARK leave the island together as AZ opens, so they hold the island's own level,
* offset included, and C4x carries only the transfer's step; when AZ closes again they give part of it back,
* which sets the acquisition gain. In fine ISX stays on the island and PARK rests on VR.
XC4X1 ISX VFB sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ five of 1.8 pF, C2/(C4 + C4x) = 0.185 is 0.27 of the acquisition gain
XC4X2 ISX VFB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4X3 ISX VFB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4X4 ISX VFB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4X5 ISX VFB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP1 PARK VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29  $ five of 1.68 pF, the share of the step that ISX keeps sets the acquisition gain
XCP2 PARK VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCP3 PARK VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCP4 PARK VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCP5 PARK VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29

XCH VFB VSS sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1  $ two of 0.4 pF, holds VFB with C4 and C4x on the held island
XCHB VFB VSS sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* wiring
CwISL ISL VSS 15f
CwN2 N2 VSS 20f
CwOUT OUT VSS 10f
CwVFB VFB VSS 20f
CwISX ISX VSS 30f
CwPARK PARK VSS 20f
.ends erramp_net

* error amplifier
.subckt erramp VDD VSS SENSE VL VR AZ AZB TRK TRKB XFR XFRB PRE PREB FINE FINEB VPRE IB VFB
XOTA VDD VSS VR ISL OUT IB erramp_ota
XNET VDD VSS SENSE VL VR AZ AZB TRK TRKB XFR XFRB PRE PREB FINE FINEB VPRE VFB ISL OUT erramp_net
.ends erramp
