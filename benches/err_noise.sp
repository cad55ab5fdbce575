err_noise: error amplifier sampled noise per period in fine, followed by its charges (.noise estimate, 1 kHz to 2 GHz)
.include $ROOT/blocks/erramp.spice
.include $ROOT/blocks/integrator.spice
.include $ROOT/benches/lib/column_load.spice
.include $ROOT/benches/lib/ramp_path.spice
.include $ROOT/benches/lib/erramp_states.spice

* ngspice has no periodic noise analysis, so this is an estimate from frozen states in fine, at the top of the
* tracking window. Each period the AZ opening leaves a charge on the island and the XFR opening leaves VFB as
* it holds it. In auto-zero VFB floats on CH and follows the island through C4 and C4x, so an island sample
* moves V_end by (C2 + C3 + (C4 + C4x)(1 - k))/C2, not by C_tot/C2. Once XFR opens, AZ closes and pulls the
* island back to VR, and VFB follows it by k. The terms, each referred to V_end:
*   the island's charge at the AZ opening, with SENSE on an ideal source (the error amplifier's own noise);
*   the ramp's own noise at SENSE at the AZ opening: the island's charge with the ramp path at the end of the
*   ramp driving SENSE, less the charge with SENSE on an ideal source, both from 100 kHz as the noise row
*   counts the ramp (a frozen integrator overstates what a ramp of 8 us gathers below that);
*   VFB as held after XFR, less k times the island's return, through 1/G;
*   the offset store's sample, an offset of the whole ramp in every period.
* Every ratio comes from the AC runs below. What lies above 2 GHz adds about 1 % to the rms, and flicker below
* the period rate would largely cancel between the samples, which are treated as independent here.

* KLU gives wrong .noise results
.options sparse itl1=1000

.param vt=0.85
.csparam vt_c={vt}
.csparam lwin=0.35
.param r_isl=1.6 r_c3=0.1 r_c4=5.3
* C4x's share of C4 + C4x: five of six equal plates. In fine C4x's island plate ISX hangs on the island through
* XMSF, whose noise moves charge between ISX and the island but not onto the two together, so each charge below
* takes C4x's plate at ISX's own voltage.
.param r_x={5/6}
* The store's sample is not computed here: it enters at the store_noise row's limit, 40 uV, which that row holds
* at every corner, so the term is an upper bound.
.csparam store_uv=40

Vdd VDD 0 {vdd}
* the analysis needs an input source; only the output noise is used
Vnin NIN 0 dc 0 ac 1
Rnin NIN 0 1k

* the ramp path at the end of the ramp drives SENSE of the auto-zero state; its stand-in for C01 is trimmed to
* the lock current below, as in the noise bench
.param rlen=1262
Xr VDD SENSE_R ramp_path rlen={rlen}
Xa VDD SENSE_R erramp_az vt={vt}
* the same state on an ideal SENSE source: its own noise, and the island's referral
Vq SENSE_Q 0 0.5
Xq VDD SENSE_Q erramp_az vt={vt}
Vk SENSE_K 0 0.5
Xk VDD SENSE_K erramp_az vt={vt} osac=1
* transfer states: noise, gain from VL, and the responses to the offset and to VR
Xx VDD erramp_xfr vt={vt}
Xg VDD erramp_xfr vt={vt} vlac=1
Xo VDD erramp_xfr vt={vt} osac=1
Xv VDD erramp_xfr vt={vt} vrac=1

* charge left on the island by the AZ opening, referred to V_end, and VFB as held after AZ closes
Bqa QA 0 V = {r_isl}*v(xa.isl) - v(xa.xnet.n2) - {r_c3}*v(xa.vr) - {r_c4}*v(xa.vfb)
+ + {r_x*r_c4}*(v(xa.xnet.isx) - v(xa.isl))
Bqq QQ 0 V = {r_isl}*v(xq.isl) - v(xq.xnet.n2) - {r_c3}*v(xq.vr) - {r_c4}*v(xq.vfb)
+ + {r_x*r_c4}*(v(xq.xnet.isx) - v(xq.isl))
Bqk QK 0 V = {r_isl}*v(xk.isl) - v(xk.xnet.n2) - {r_c3}*v(xk.vr) - {r_c4}*v(xk.vfb)
+ + {r_x*r_c4}*(v(xk.xnet.isx) - v(xk.isl))
Bqx QX 0 V = v(xx.vfb) - {k_hold}*((1 - {r_x})*v(xx.isl) + {r_x}*v(xx.xnet.isx) - v(xx.vr))
.param k_hold=0.9

.control
* The bench-only source across C1 holds RAMP at its end level whatever the mirror carries, so the level proves
* nothing: the mirror's current must be near C1 S before the trim, and at it after, with both mirror devices
* saturated.
op
let iend = -1
let iend = i(v.xr.vend)
let untrimmed = iend/0.9766e-6
if abs(untrimmed - 1) > 0.25
  echo "ERROR: the ramp path's untrimmed stand-in gives $&untrimmed of the lock current; the reference is not working"
  quit 1
end
let trimmed = 1262*untrimmed
alterparam rlen = $&trimmed
reset
op
let mirror = -1
let mirror = 1e6*i(v.xr.vend)
let vsd_source = v(vdd) - v(xr.xint.ma)
let vsd_cascode = v(xr.xint.ma) - v(xr.xint.sum)
echo "mirror_ua = $&mirror"
if abs(mirror/0.9766 - 1) > 0.05
  echo "ERROR: the ramp path's mirror runs at $&mirror uA, more than 5 % from I_REF (C1 S, 0.9766 uA)"
  quit 1
end
if vsd_source < 0.1 or vsd_cascode < 0.1
  echo "ERROR: the ramp path's mirror is out of saturation (V_SD $&vsd_source V and $&vsd_cascode V)"
  quit 1
end
let vfbx = -1
let islq = -1
let outq = 1
let vramp = -1
let vsense = -1
let vfbx = v(xx.vfb)
let islq = v(xq.isl)
let outq = v(xq.out)
let vramp = v(xr.ramp)
let vsense = v(sense_r)
echo "operating point: auto-zero island $&islq V, output $&outq V; transfer VFB $&vfbx V; RAMP $&vramp V, SENSE $&vsense V"
if abs(vfbx - vt_c) > 0.05 or abs(islq - outq) > 0.01
  echo "ERROR: an operating point of the error amplifier is off"
  quit 1
end
if abs(vramp - 0.5) > 0.05 or abs(vsense - vramp) > 0.01
  echo "ERROR: the ramp path does not sit at the end of the ramp"
  quit 1
end

* transfer gain and the charge ratios at 10 kHz, where the inductors are open and the loop gain is high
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
let c3_c2 = -1
let khold = -1
let c3_c2 = (kos - real(v(xv.vfb)))/g
let c4_c2 = 1/g
let khold = real(v(xk.vfb))/real(v(xk.isl))
echo "xfr_gain_ac = $&g"
echo "ctot_c2 = $&ctot_c2"
echo "c3_c2 = $&c3_c2"
echo "k_hold = $&khold"
if c3_c2 < 0 or c3_c2 >= ctot_c2 or khold <= 0 or khold >= 1
  echo "ERROR: capacitor ratios out of range"
  quit 1
end
set gain = "$&g"
set referral = "$&ctot_c2"
alterparam r_isl = $&ctot_c2
alterparam r_c3 = $&c3_c2
alterparam r_c4 = $&c4_c2
alterparam k_hold = $&khold
reset

* the island's charge per volt of offset on the island, which the referral bench checks by a transient
ac lin 1 10k 10k
let ratio = -1
let ratio = real(v(qk))/real(v(xk.isl))
if ratio <= 0
  echo "ERROR: no charge ratio"
  quit 1
end
echo "charge_ratio = $&ratio"

* Each noise run starts from an empty plot, so a run that fails leaves no total behind to be read.
* island in auto-zero, its voltage and its charge
setplot new
noise v(xq.isl) vnin dec 40 1k 2g
let total = -1
let total = onoise_total
set island = "$&total"

setplot new
noise v(qq) vnin dec 40 1k 2g
let total = -1
let total = onoise_total
set charge = "$&total"

* VFB in the transfer state, and as held after the transfer
setplot new
noise v(xx.vfb) vnin dec 40 1k 2g
let total = -1
let total = onoise_total
set vfb = "$&total"

setplot new
noise v(qx) vnin dec 40 1k 2g
let total = -1
let total = onoise_total
set held = "$&total"

* the ramp's share of the charge: with the ramp path and with an ideal SENSE over the same band
setplot new
noise v(qa) vnin dec 40 100k 2g
let total = -1
let total = onoise_total
set ramp_charge = "$&total"

setplot new
noise v(qq) vnin dec 40 100k 2g
let total = -1
let total = onoise_total
set quiet_charge = "$&total"

setplot new
noise v(sense_r) vnin dec 40 100k 2g
let total = -1
let total = onoise_total
set sense = "$&total"

let island = $island
let charge = $charge
let vfb = $vfb
let held = $held
let sense = $sense
let ramp_charge = $ramp_charge
let quiet_charge = $quiet_charge
if island <= 0 or charge <= 0 or vfb <= 0 or held <= 0 or sense <= 0 or ramp_charge <= 0 or quiet_charge <= 0
  echo "ERROR: a noise run failed"
  quit 1
end
let ramp_var = ramp_charge^2 - quiet_charge^2
if ramp_var <= 0
  echo "ERROR: the ramp path adds no charge"
  quit 1
end

* per-period error referred to V_end, and its steady value at the top of the tracking window
let island_uv = 1e6*charge
let ramp_uv = 1e6*sqrt(ramp_var)
let held_uv = 1e6*held
let held_term_uv = held_uv/$gain
let sigma_uv = sqrt(island_uv^2 + ramp_uv^2 + held_term_uv^2 + store_uv^2)
let sampled_uv = sigma_uv*sqrt(lwin/(2 - lwin))
let sense_uv = 1e6*sense
echo "island_charge_uv = $&island_uv"
echo "ramp_sense_uv = $&ramp_uv"
echo "vfb_held_uv = $&held_uv"
echo "held_term_uv = $&held_term_uv"
echo "store_sample_uv = $&store_uv"
echo "period_charge_uv = $&sigma_uv"
echo "sampled_noise_uv = $&sampled_uv"
echo "sense_noise_uv = $&sense_uv"

* the island's voltage referred by C_tot/C2, as the estimate was first made
let island_v_uv = 1e6*island
let vfb_uv = 1e6*vfb
let sigma_v_uv = sqrt((island_v_uv*$referral)^2 + (vfb_uv/$gain)^2)
let sampled_v_uv = sigma_v_uv*sqrt(lwin/(2 - lwin))
echo "island_az_uv = $&island_v_uv"
echo "vfb_xfr_uv = $&vfb_uv"
echo "sampled_island_uv = $&sampled_v_uv"
.endc
.end
