* Error amplifier frozen in its auto-zero and transfer states, for the noise and referral benches
* Bench-only: ideal references through their source impedance, and henry-scale DC paths that are open in band.

.subckt erramp_refs VR VL IBN VDD vrac=0
Ib VDD IBN 10u
Vr VRS 0 1.3 ac {vrac}
Rr VRS VR 200
Cr VR 0 100p
Vl VLS 0 0.5
Rl VLS VL 200
Cl VL 0 100p
.ends erramp_refs

* auto-zero at the code-1024 edge, SENSE driven from outside; osac steps an offset in series with the OTA's input
.subckt erramp_az VDD SENSE fine=1 vt=0.85 osac=0
Xref VR VL IBN VDD erramp_refs
Vaz AZ 0 {vdd}
Vazb AZB 0 0
Vtrk TRK 0 {vdd}
Vtrkb TRKB 0 0
Vxfr XFR 0 0
Vxfrb XFRB 0 {vdd}
Vpre PRE 0 0
Vpreb PREB 0 {vdd}
Vfine FINE 0 {fine*vdd}
Vfineb FINEB 0 {(1 - fine)*vdd}
Vvpre VPRE 0 {vt}
* VFB holds charge here; an inductor gives it the lock level and no noise
Vhold FBH 0 {vt}
Lhold FBH VFB 1e6
Vos INP VR dc 0 ac {osac}
XOTA VDD 0 INP ISL OUT IBN erramp_ota
XNET VDD 0 SENSE VL VR AZ AZB TRK TRKB XFR XFRB PRE PREB FINE FINEB VPRE VFB ISL OUT erramp_net
.ends erramp_az

* transfer: AZ and TRK open, C2's near plate at VL, OUT on VFB; vlac, vrac and osac step VL, VR and the offset
.subckt erramp_xfr VDD fine=1 vt=0.85 vlac=0 osac=0 vrac=0
Xref VR VL IBN VDD erramp_refs vrac={vrac}
Vs SS 0 0.5
Rs SS SENSE 1k
Vaz AZ 0 0
Vazb AZB 0 {vdd}
Vtrk TRK 0 0
Vtrkb TRKB 0 {vdd}
Vxfr XFR 0 {vdd}
Vxfrb XFRB 0 0
Vpre PRE 0 0
Vpreb PREB 0 {vdd}
Vfine FINE 0 {fine*vdd}
Vfineb FINEB 0 {(1 - fine)*vdd}
Vvpre VPRE 0 {vt}
* The island floats in this state. An inductor from VFB shifted by VR - vt closes the loop at DC only, so VFB
* settles at vt and the inductor adds no noise.
Vshift ISLH VFB {1.3 - vt}
Lisl ISLH ISL 1e6
Vos INP VR dc 0 ac {osac}
Vlac VLX VL dc 0 ac {vlac}
XOTA VDD 0 INP ISL OUT IBN erramp_ota
XNET VDD 0 SENSE VLX VR AZ AZB TRK TRKB XFR XFRB PRE PREB FINE FINEB VPRE VFB ISL OUT erramp_net
.ends erramp_xfr
