* Column load at the ramp output: wiring ladder and the column comparators at its far end
* Bench-only. The ladder stands for the ramp's column bus (2 kOhm, 20 pF in ten sections).

.subckt column_load RAMP SENSE VDDC VSS CAZB VSIG VBN
* ladder
R1 RAMP L1 200
C1 L1 VSS 2p
R2 L1 L2 200
C2 L2 VSS 2p
R3 L2 L3 200
C3 L3 VSS 2p
R4 L3 L4 200
C4 L4 VSS 2p
R5 L4 L5 200
C5 L5 VSS 2p
R6 L5 L6 200
C6 L6 VSS 2p
R7 L6 L7 200
C7 L7 VSS 2p
R8 L7 L8 200
C8 L8 VSS 2p
R9 L8 L9 200
C9 L9 VSS 2p
R10 L9 SENSE 200
C10 SENSE VSS 2p

* eight comparator input pairs at the far end
Xcmp1 SENSE VSIG VDDC VSS CAZB VBN column_comparator
Xcmp2 SENSE VSIG VDDC VSS CAZB VBN column_comparator
Xcmp3 SENSE VSIG VDDC VSS CAZB VBN column_comparator
Xcmp4 SENSE VSIG VDDC VSS CAZB VBN column_comparator
Xcmp5 SENSE VSIG VDDC VSS CAZB VBN column_comparator
Xcmp6 SENSE VSIG VDDC VSS CAZB VBN column_comparator
Xcmp7 SENSE VSIG VDDC VSS CAZB VBN column_comparator
Xcmp8 SENSE VSIG VDDC VSS CAZB VBN column_comparator
.ends column_load

.subckt column_comparator IN SIG VDDC VSS CAZB VBN
* coupling capacitors, 100 fF each
XCc1 IN G1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCc2 SIG G2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* input pair
XM1 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lvt diode loads, so the auto-zero level sits near 1.2 V and the gates stay above ground at code 1024
XM4 D1 D1 VDDC VDDC sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 D2 D2 VDDC VDDC sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* auto-zero, gate to drain while the ramp rests
XM6 G1 CAZB D1 VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM7 G2 CAZB D2 VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends column_comparator
