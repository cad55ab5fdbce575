err_noise: error amplifier sampled noise per period (.noise estimate, 1 kHz to 2 GHz)
.include $ROOT/blocks/erramp.spice

* ngspice has no periodic noise analysis, so this is an estimate from two frozen states. The island's
* noise in auto-zero is what AZ leaves on it as it opens, and VFB's noise in the transfer connection is
* what XFR leaves on VFB as it opens, with the output switch's kT/C in it. Both samples take the whole
* closed-loop noise: at 2 GHz its density is some 35 dB under the 1 MHz level, so what lies above adds
* about 1 % to the rms. The lower edge lies two decades below the 100 kHz period rate. Flicker that slow
* would largely cancel between the two samples, which are treated as independent here, so the
* estimate is pessimistic there.
*
* The four figures the rows read refer the island's noise to V_end by C_tot/C2 and VFB's by 1/G. The
* charge figures follow instead the charges that each opening leaves on the island and on VFB. In
* auto-zero VFB floats on CH and follows the island through C4, and noise that C2 couples from SENSE
* onto the island above the loop's band leaves the island's charge as it was. After XFR opens, AZ
* closes and pulls the island back to VR, and VFB follows it by C4/(C4 + CH). All the ratios come
* from the AC runs below.

* KLU gives wrong .noise results
.options sparse itl1=1000

.param lind=1e6 vt=0.85
.csparam lwin=1.2
.param r_isl=2.8 r_c3=0.1 r_c4=1.6 k_hold=0.8

.subckt refs VR VL IBN VDD vrac=0
Ib VDD IBN 10u
Vr VRS 0 1.3 ac {vrac}
Rr VRS VR 200
Cr VR 0 100p
Vl VLS 0 0.5
Rl VLS VL 200
Cl VL 0 100p
.ends refs

* auto-zero state at the code-1024 edge, SENSE at VL
.subckt azstate VDD osac=0
Xref VR VL IBN VDD refs
Vs SS 0 0.5
Rs SS SENSE 1k
Vaz AZ 0 {vdd}
Vazb AZB 0 0
Vtrk TRK 0 {vdd}
Vtrkb TRKB 0 0
Vxfr XFR 0 0
Vxfrb XFRB 0 {vdd}
Vpre PRE 0 0
Vpreb PREB 0 {vdd}
Vvpre VPRE 0 {vt}
* VFB holds charge here; a bench-only inductor gives it the lock level and no noise
Vhold FBH 0 {vt}
Lhold FBH VFB {lind}
Vos INP VR dc 0 ac {osac}
XOTA VDD 0 INP ISL OUT IBN erramp_ota
XNET VDD 0 SENSE VL VR AZ AZB TRK TRKB XFR XFRB PRE PREB VPRE VFB ISL OUT erramp_net
.ends azstate

* transfer state: AZ and TRK open, C2's near plate at VL, OUT on VFB, C4 in feedback
.subckt xfrstate VDD vlac=0 osac=0 vrac=0
Xref VR VL IBN VDD refs vrac={vrac}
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
Vvpre VPRE 0 {vt}
* The island floats in this state. A bench-only inductor from VFB shifted by VR - vt closes the loop at
* DC only, so VFB settles at vt and the inductor adds no noise.
Vshift ISLH VFB {1.3 - vt}
Lisl ISLH ISL {lind}
* the AC runs step VL, VR, or the OTA's offset in series with its non-inverting input
Vos INP VR dc 0 ac {osac}
Vlac VLX VL dc 0 ac {vlac}
XOTA VDD 0 INP ISL OUT IBN erramp_ota
XNET VDD 0 SENSE VLX VR AZ AZB TRK TRKB XFR XFRB PRE PREB VPRE VFB ISL OUT erramp_net
.ends xfrstate

Vdd VDD 0 {vdd}
* the analysis needs an input source; only the output noise is used
Vnin NIN 0 dc 0 ac 1
Rnin NIN 0 1k
Xa VDD azstate
Xx VDD xfrstate
Xg VDD xfrstate vlac=1
Xo VDD xfrstate osac=1
Xv VDD xfrstate vrac=1
Xk VDD azstate osac=1

* charge left on the island by the AZ opening, referred to V_end, and VFB as held after AZ closes
Bqa QA 0 V = {r_isl}*v(xa.isl) - v(xa.xnet.n2) - {r_c3}*v(xa.vr) - {r_c4}*v(xa.vfb)
Bqx QX 0 V = v(xx.vfb) - {k_hold}*(v(xx.isl) - v(xx.vr))

.control
op
let vfbx = -1
let isla = -1
let outa = 1
let vfbx = v(xx.vfb)
let isla = v(xa.isl)
let outa = v(xa.out)
echo "operating point: auto-zero island $&isla V, output $&outa V; transfer VFB $&vfbx V"
if abs(vfbx - 0.85) > 0.05 or abs(isla - outa) > 0.01
  echo "ERROR: an operating point is off"
  quit 1
end

* transfer gain and island referral at 10 kHz, where the inductors are open and the loop gain is high
ac lin 1 10k 10k
let g = -1
let kos = -1
let g = -real(v(xg.vfb))
let kos = real(v(xo.vfb))
if g <= 0 or kos <= 0
  echo "ERROR: transfer gains are not positive"
  quit 1
end
let ctot_c2 = kos/g
echo "xfr_gain_ac = $&g"
echo "ctot_c2 = $&ctot_c2"
set gain = "$&g"
set referral = "$&ctot_c2"

* C3/C2 from VR's path to VFB, and VFB's share of the island's motion in auto-zero
let c3_c2 = -1
let khold = -1
let c3_c2 = (kos - real(v(xv.vfb)))/g
let c4_c2 = 1/g
let khold = real(v(xk.vfb))/real(v(xk.isl))
echo "c3_c2 = $&c3_c2"
echo "k_hold = $&khold"
if c3_c2 < 0 or c3_c2 >= ctot_c2 or khold <= 0 or khold >= 1
  echo "ERROR: capacitor ratios out of range"
  quit 1
end
alterparam r_isl = $&ctot_c2
alterparam r_c3 = $&c3_c2
alterparam r_c4 = $&c4_c2
alterparam k_hold = $&khold
reset

* Each run starts from an empty plot, so a run that fails leaves no total behind to be read.
* island in auto-zero
setplot new
noise v(xa.isl) vnin dec 40 1k 2g
let total = -1
let total = onoise_total
set island = "$&total"

* VFB in the transfer state
setplot new
noise v(xx.vfb) vnin dec 40 1k 2g
let total = -1
let total = onoise_total
set vfb = "$&total"

* island charge at the AZ opening, and VFB as held after the transfer
setplot new
noise v(qa) vnin dec 40 1k 2g
let total = -1
let total = onoise_total
set charge = "$&total"

setplot new
noise v(qx) vnin dec 40 1k 2g
let total = -1
let total = onoise_total
set held = "$&total"

let island = $island
let vfb = $vfb
let charge = $charge
let held = $held
if island <= 0 or vfb <= 0 or charge <= 0 or held <= 0
  echo "ERROR: a noise run failed"
  quit 1
end

* per-period error referred to V_end, and its steady value at the top of the loop-gain window
let sigma = sqrt((island*$referral)^2 + (vfb/$gain)^2)
let sampled = sigma*sqrt(lwin/(2 - lwin))
let island_uv = 1e6*island
let vfb_uv = 1e6*vfb
let period_uv = 1e6*sigma
let sampled_uv = 1e6*sampled
echo "island_az_uv = $&island_uv"
echo "vfb_xfr_uv = $&vfb_uv"
echo "period_noise_uv = $&period_uv"
echo "sampled_noise_uv = $&sampled_uv"

let sigma_q = sqrt(charge^2 + (held/$gain)^2)
let charge_uv = 1e6*charge
let held_uv = 1e6*held
let period_q_uv = 1e6*sigma_q
let sampled_q_uv = 1e6*sigma_q*sqrt(lwin/(2 - lwin))
echo "island_charge_uv = $&charge_uv"
echo "vfb_held_uv = $&held_uv"
echo "period_charge_uv = $&period_q_uv"
echo "sampled_charge_uv = $&sampled_q_uv"
.endc
.end
