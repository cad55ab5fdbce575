err_noise: error amplifier sampled noise per period (.noise estimate, 1 kHz to 2 GHz)
.include $ROOT/blocks/erramp.spice

* ngspice has no periodic noise analysis, so this is an estimate from two frozen states. The island's
* noise in auto-zero is what AZ leaves on it as it opens, and VFB's noise in the transfer connection is
* what XFR leaves on VFB as it opens, with the output switch's kT/C in it. Both samples take the whole
* closed-loop noise: at 2 GHz its density is some 35 dB under the 1 MHz level, so what lies above adds
* about 1 % to the rms. The lower edge lies two decades below the 100 kHz period rate. Flicker that slow
* would largely cancel between the two samples, which are treated as independent here, so the
* estimate is pessimistic there.

* KLU gives wrong .noise results
.options sparse itl1=1000

.param lind=1e6 vt=0.85
.csparam lwin=1.2

.subckt refs VR VL IBN VDD
Ib VDD IBN 10u
Vr VRS 0 1.3
Rr VRS VR 200
Cr VR 0 100p
Vl VLS 0 0.5
Rl VLS VL 200
Cl VL 0 100p
.ends refs

* auto-zero state at the code-1024 edge, SENSE at VL
.subckt azstate VDD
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
XOTA VDD 0 VR ISL OUT IBN erramp_ota
XNET VDD 0 SENSE VL VR AZ AZB TRK TRKB XFR XFRB PRE PREB VPRE VFB ISL OUT erramp_net
.ends azstate

* transfer state: AZ and TRK open, C2's near plate at VL, OUT on VFB, C4 in feedback
.subckt xfrstate VDD vlac=0 osac=0
Xref VR VL IBN VDD refs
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
* the AC runs step VL, or the OTA's offset in series with its non-inverting input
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

.control
op
let vfbx = v(xx.vfb)
let islx = v(xx.isl)
let isla = v(xa.isl)
let outa = v(xa.out)
echo "operating point: auto-zero island $&isla V, output $&outa V; transfer VFB $&vfbx V"
if abs(vfbx - 0.85) > 0.05 or abs(isla - outa) > 0.01
  echo "ERROR: an operating point is off"
  quit 1
end

* transfer gain and island referral at 10 kHz, where the inductors are open and the loop gain is high
ac lin 1 10k 10k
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

let island = $island
let vfb = $vfb
if island <= 0 or vfb <= 0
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
.endc
.end
