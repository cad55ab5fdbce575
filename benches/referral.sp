referral: V_end's move for an offset that rises in auto-zero and vanishes after AZ opens, in fine, against the charge ratio
.include $ROOT/blocks/erramp.spice
.include $ROOT/benches/lib/erramp_states.spice
.include $ROOT/build/seq_counts.spice

* err_noise refers the island's sample to V_end by the charge it leaves, (C2 + C3 + (C4 + C4x)(1 - k))/C2, from its
* AC runs. This transient checks that ratio: the OTA's offset rises by 1 mV while AZ holds the island, VFB
* follows the island as it floats on CH, the offset vanishes once AZ has opened, and the transfer moves VFB as a
* ramp ending ratio*vos below VL would: the island stored high, so the OTA pulls it down through C4 and C4x.
* Runs: a, with the offset; b, without it; c, without it and the second ramp ending 1 mV above VL, both steps
* being 1 mV. island_referral = -(VFB_a - VFB_b)/(VFB_c - VFB_b), positive when the transient agrees in sign
* with the charge ratio, which counts the island's charge against the ramp's end.

* the differences are a fraction of a millivolt on VFB, so the tolerances are tight
.options reltol=1e-5 vntol=1e-8 abstol=1e-13

.param vlow=0.5 vt=0.85 dend=0 vos=0
.param tc=8n te=0.15n tp={seq_period*tc}
.param tpre={seq_n_powerup*tc} tramp={(seq_n_powerup + seq_run_on)*tc}
.param taz={(seq_n_powerup + seq_sample)*tc} ttrk={(seq_n_powerup + seq_trk_off)*tc}
.param txon={(seq_n_powerup + seq_xfr_on)*tc} txoff={(seq_n_powerup + seq_xfr_off)*tc}
.param tnext={(seq_n_powerup + seq_period)*tc}
.param tramp2={tramp + tp} taz2={taz + tp} ttrk2={ttrk + tp} txon2={txon + tp} txoff2={txoff + tp}
.param tnext2={tnext + tp}
.param slope={(1.3 - vlow)/(taz - tramp)}
* VFB is read 100 cycles after AZ closes again, once the island has recovered
.csparam t_stop={tnext2 + 110*tc} t_2={tnext2 + 100*tc} t_end2={taz2 - 0.05n}

Vdd VDD 0 {vdd}
Ib VDD IB 10u

* references through their source impedance
Vvr VRS 0 1.3
Rvr VRS VR 200
Cvr VR 0 100p
Vvl VLS 0 {vlow}
Rvl VLS VL 200
Cvl VL 0 100p
Vvpre VPS 0 {vt}
Rvpre VPS VPRE 1k

* far end of the ramp: the first ends at VL, the second dend above it
Vsense SS 0 pwl(0 1.3 {tramp} 1.3 {taz} {vlow} {ttrk} {vlow - slope*tc}
+ {tnext} {vlow - slope*tc} {tnext + 50n} 1.3 {tramp2} 1.3 {taz2} {vlow + dend} {ttrk2} {vlow + dend - slope*tc})
Rsense SS SENSE 1k

* controls, fine held high from the start
Vpre PRE 0 pwl(0 {vdd} {tpre} {vdd} {tpre + te} 0)
Vpreb PREB 0 pwl(0 0 {tpre} 0 {tpre + te} {vdd})
Vaz AZ 0 pwl(0 {vdd} {taz} {vdd} {taz + te} 0 {tnext} 0 {tnext + te} {vdd}
+ {taz2} {vdd} {taz2 + te} 0 {tnext2} 0 {tnext2 + te} {vdd})
Vazb AZB 0 pwl(0 0 {taz} 0 {taz + te} {vdd} {tnext} {vdd} {tnext + te} 0
+ {taz2} 0 {taz2 + te} {vdd} {tnext2} {vdd} {tnext2 + te} 0)
Vtrk TRK 0 pwl(0 {vdd} {ttrk} {vdd} {ttrk + te} 0 {tnext} 0 {tnext + te} {vdd}
+ {ttrk2} {vdd} {ttrk2 + te} 0 {tnext2} 0 {tnext2 + te} {vdd})
Vtrkb TRKB 0 pwl(0 0 {ttrk} 0 {ttrk + te} {vdd} {tnext} {vdd} {tnext + te} 0
+ {ttrk2} 0 {ttrk2 + te} {vdd} {tnext2} {vdd} {tnext2 + te} 0)
Vxfr XFR 0 pwl(0 0 {txon} 0 {txon + te} {vdd} {txoff} {vdd} {txoff + te} 0
+ {txon2} 0 {txon2 + te} {vdd} {txoff2} {vdd} {txoff2 + te} 0)
Vxfrb XFRB 0 pwl(0 {vdd} {txon} {vdd} {txon + te} 0 {txoff} 0 {txoff + te} {vdd}
+ {txon2} {vdd} {txon2 + te} 0 {txoff2} 0 {txoff2 + te} {vdd})
Vfine FINE 0 {vdd}
Vfineb FINEB 0 0

* the offset in series with the OTA's input: it rises 300 ns after AZ closes and falls 1 ns after AZ opens
Vos INP VR pwl(0 0 {tnext + 300n} 0 {tnext + 400n} {vos} {taz2 + 1n} {vos} {taz2 + 5n} 0)
XOTA VDD 0 INP ISL OUT IB erramp_ota
XNET VDD 0 SENSE VL VR AZ AZB TRK TRKB XFR XFRB PRE PREB FINE FINEB VPRE VFB ISL OUT erramp_net

* the AC states of err_noise at the same preset: transfer gain from VL, the offset's gain to VFB in the
* transfer, and VFB's share of an island offset in auto-zero
Xg VDD erramp_xfr vt={vt} vlac=1
Xo VDD erramp_xfr vt={vt} osac=1
Vk SENSE_K 0 0.5
Xk VDD SENSE_K erramp_az vt={vt} osac=1

.control
* the charge ratio at 10 kHz, where the states' inductors are open and the loop gain is high:
* Q/ISL = C_tot/C2 - k C4'/C2 = (kos - k)/G
op
ac lin 1 10k 10k
let g = -1
let kos = -1
let khold = -1
let g = -real(v(xg.vfb))
let kos = real(v(xo.vfb))
let khold = real(v(xk.vfb))/real(v(xk.isl))
if g <= 0 or kos <= 0 or khold <= 0 or khold >= 1
  echo "ERROR: the AC ratios are out of range"
  quit 1
end
let ratio = (kos - khold)/g
set ratio = "$&ratio"

* runs a, b and c
save v(vfb) v(sense)
foreach run 1 2 3
  alterparam vos = 0
  alterparam dend = 0
  if $run = 1
    alterparam vos = 1m
  end
  if $run = 3
    alterparam dend = 1m
  end
  reset
  * the AC states' henry-scale inductors stall the transient's first step; they take no part in it
  alter l.xk.lhold = 1u
  alter l.xg.lisl = 1u
  alter l.xo.lisl = 1u
  tran 0.5n $&t_stop
  let vfb2 = -1
  let vend2 = -1
  meas tran vfb2 find v(vfb) at=$&t_2 > /dev/null
  meas tran vend2 find v(sense) at=$&t_end2 > /dev/null
  if vfb2 < 0 or vend2 < 0
    echo "ERROR: VFB or the ramp's end was not read in run $run"
    quit 1
  end
  set vfb_$run = "$&vfb2"
  set vend_$run = "$&vend2"
end
echo "VFB after the second transfer, runs a / b / c: $vfb_1 / $vfb_2 / $vfb_3 V; ends $vend_1 / $vend_2 / $vend_3 V"
let dos = $vfb_1 - $vfb_2
let dvend = $vfb_3 - $vfb_2
let step = $vend_3 - $vend_2
if dvend <= 0 or abs(step - 1m) > 0.05m
  echo "ERROR: the ramp ending 1 mV above VL did not move VFB up"
  quit 1
end
let referral = -dos/dvend
let charge = $ratio
let rr = referral/charge
echo "island_referral = $&referral"
echo "charge_ratio = $&charge"
echo "referral_ratio = $&rr"
.endc
.end
