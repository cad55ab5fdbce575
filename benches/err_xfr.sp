err_xfr: error amplifier through an acquisition period and a fine one, transfer gain, residual and droop of VFB
.include $ROOT/blocks/erramp.spice

* the ramp's end at the instant AZ opens, VL, and the preset on VFB
.param vend=0.52 vlow=0.5
.param vt=0.85
.param fine_on=1
.csparam vl_ref={vlow}

* power-up, one acquisition period and one in which fine rises, at the sequencer's counts (8 ns cycles)
.include $ROOT/build/seq_counts.spice
.param tc=8n te=0.15n tp={seq_period*tc}
.param tpre={seq_n_powerup*tc} tramp={(seq_n_powerup + seq_run_on)*tc}
.param taz={(seq_n_powerup + seq_sample)*tc} ttrk={(seq_n_powerup + seq_trk_off)*tc}
.param txon={(seq_n_powerup + seq_xfr_on)*tc} txoff={(seq_n_powerup + seq_xfr_off)*tc}
.param tnext={(seq_n_powerup + seq_period)*tc} tfine={tnext + seq_fine_on*tc}
.param tramp2={tramp + tp} taz2={taz + tp} ttrk2={ttrk + tp} txon2={txon + tp} txoff2={txoff + tp}
.param tnext2={tnext + tp}
.param slope={(1.3 - vend)/(taz - tramp)}
.csparam t_xs={txoff - 1n} t_x0={txon} t_x1={txon + 100n} t_a0={tnext} t_a1={tnext + 100n}
.csparam t_x0f={txon2}
* VFB read 40 cycles into the first period, just before each AZ opening, and 100 cycles into the next two
.csparam t_stop={tnext2 + 110*tc} t_stop_acq={tnext + 110*tc} t_s={tpre + 40*tc} t_0={taz - 6n}
.csparam t_1={tnext + 100*tc} t_0f={taz2 - 6n} t_2={tnext2 + 100*tc}
.csparam t_end={taz - 0.05n} t_early={taz - tc} t_end2={taz2 - 0.05n} t_period={tp}
.csparam n_xfr={seq_n_xfr} t_cycle={tc}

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

* far end of the ramp, falling from the end of hold and back at VH through reset
Vsense SS 0 pwl(0 1.3 {tramp} 1.3 {taz} {vend} {ttrk} {vend - slope*tc}
+ {tnext} {vend - slope*tc} {tnext + 50n} 1.3 {tramp2} 1.3 {taz2} {vend} {ttrk2} {vend - slope*tc})
Rsense SS SENSE 1k

* controls and their complements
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
Vfine FINE 0 pwl(0 0 {tfine} 0 {tfine + te} {fine_on*vdd})
Vfineb FINEB 0 pwl(0 {vdd} {tfine} {vdd} {tfine + te} {(1 - fine_on)*vdd})

Xe VDD 0 SENSE VL VR AZ AZB TRK TRKB XFR XFRB PRE PREB FINE FINEB VPRE IB VFB erramp

.control
save v(vfb) v(sense) v(xe.xnet.n2) i(vdd)

* The island takes longer than the fine edge's 32 cycles to recover from AZ closing, so the acquisition
* transfer and the edge's move are read 100 cycles into the period, against run c, in which fine stays low.
* runs a and b end above and below VL and go on through the fine period
foreach v 0.52 0.48
  alterparam vend=$v
  reset
  tran 0.5n $&t_stop
  let vfbs = -1
  let vfb0 = -1
  let vfb1 = -1
  let vfb0f = -1
  let vfb2 = -1
  let vend = -1
  let vend2 = -1
  let vn2 = -1
  let vearly = -1
  let idd = 1
  meas tran vfbs find v(vfb) at=$&t_s > /dev/null
  meas tran vfb0 find v(vfb) at=$&t_0 > /dev/null
  meas tran vfb1 find v(vfb) at=$&t_1 > /dev/null
  meas tran vfb0f find v(vfb) at=$&t_0f > /dev/null
  meas tran vfb2 find v(vfb) at=$&t_2 > /dev/null
  meas tran vend find v(sense) at=$&t_end > /dev/null
  meas tran vend2 find v(sense) at=$&t_end2 > /dev/null
  meas tran vn2 find v(xe.xnet.n2) at=$&t_end > /dev/null
  meas tran vearly find v(sense) at=$&t_early > /dev/null
  meas tran idd avg i(vdd) from=$&t_s to=$&t_0 > /dev/null
  if vfbs < 0 or vfb0 < 0 or vfb1 < 0 or vfb0f < 0 or vfb2 < 0
    echo "ERROR: VFB was not read in the run to $v V"
    quit 1
  end
  if vend < 0 or vend2 < 0 or vn2 < 0 or vearly < 0 or idd > 0
    echo "ERROR: a measurement of the run to $v V failed"
    quit 1
  end
  let vxs = -1
  let vxhi = -1
  let vxlo = -1
  let vahi = -1
  let valo = -1
  meas tran vxs find v(vfb) at=$&t_xs > /dev/null
  meas tran vxhi max v(vfb) from=$&t_x0 to=$&t_x1 > /dev/null
  meas tran vxlo min v(vfb) from=$&t_x0 to=$&t_x1 > /dev/null
  meas tran vahi max v(vfb) from=$&t_a0 to=$&t_a1 > /dev/null
  meas tran valo min v(vfb) from=$&t_a0 to=$&t_a1 > /dev/null
  if vxs < 0 or vxhi < 0 or vxlo < 0 or vahi < 0 or valo < 0
    echo "ERROR: a kick measurement of the run to $v V failed"
    quit 1
  end
  let kickx = max(abs(vxhi - vxs), abs(vxlo - vxs))
  let kicka = max(abs(vahi - vfb1), abs(valo - vfb1))
  let dvfb = vfb1 - vfb0
  let dvfbf = vfb2 - vfb0f
  let droop = (vfb0 - vfbs)*t_period/(t_0 - t_s)
  let droopf = (vfb0f - vfb1)*t_period/(t_0f - t_1)
  let lag = (vn2 - vend)/((vearly - vend)/(t_end - t_early))

  * VFB's move by each clock edge of XFR in both periods, where a transfer cut after that many cycles would hold it
  let settle = vector(n_xfr)
  let settlef = vector(n_xfr)
  let k = 0
  while k < n_xfr
    let tk = t_x0 + (k + 1)*t_cycle - 0.1n
    let tkf = t_x0f + (k + 1)*t_cycle - 0.1n
    let vk = -1
    let vkf = -1
    meas tran vk find v(vfb) at=$&tk > /dev/null
    meas tran vkf find v(vfb) at=$&tkf > /dev/null
    if vk < 0 or vkf < 0
      echo "ERROR: VFB at XFR cycle $&k was not read"
      quit 1
    end
    let settle[k] = vk - vfb0
    let settlef[k] = vkf - vfb0f
    let k = k + 1
  end
end

* run c ends above VL as run a does, with fine low, and stops in the next period
alterparam vend=0.52
alterparam fine_on=0
reset
tran 0.5n $&t_stop_acq
let vfb0 = -1
let vfb1 = -1
let vend = -1
meas tran vfb0 find v(vfb) at=$&t_0 > /dev/null
meas tran vfb1 find v(vfb) at=$&t_1 > /dev/null
meas tran vend find v(sense) at=$&t_end > /dev/null
if vfb0 < 0 or vfb1 < 0 or vend < 0
  echo "ERROR: a measurement of the run with fine low failed"
  quit 1
end
let dvfb = vfb1 - vfb0

* transfer gain and the residual at V_end = VL, referred to V_end, in each state
let gain = (tran1.dvfb - tran2.dvfb)/(tran1.vend - tran2.vend)
let gainf = (tran1.dvfbf - tran2.dvfbf)/(tran1.vend2 - tran2.vend2)
if gain <= 0 or gainf <= 0
  echo "ERROR: a transfer gain is not positive"
  quit 1
end
let resid_mv = 1000*(tran3.dvfb - gain*(tran3.vend - vl_ref))/gain
let residf_mv = 1000*(tran1.dvfbf - gainf*(tran1.vend2 - vl_ref))/gainf

* droop over the ramp with AZ closed, scaled to a period, the larger of the two runs
let droop_uv = 1e6*tran1.droop
if abs(tran2.droop) > abs(tran1.droop)
  let droop_uv = 1e6*tran2.droop
end
let droopf_uv = 1e6*tran1.droopf
if abs(tran2.droopf) > abs(tran1.droopf)
  let droopf_uv = 1e6*tran2.droopf
end

* move of VFB across the fine edge: runs a and c differ only in it
let edge_mv = 1000*(tran1.vfb1 - tran3.vfb1)
let lag_ns = 1e9*tran1.lag
let idd_ua = -1e6*tran1.idd

* largest excursion of VFB within 100 ns of the XFR edge and of AZ closing, over both runs
let kick_xfr = 1000*max(tran1.kickx, tran2.kickx)
let kick_az = 1000*max(tran1.kicka, tran2.kicka)
let kick = max(kick_xfr, kick_az)
echo "run a: vend $&tran1.vend dvfb $&tran1.dvfb, run b: vend $&tran2.vend dvfb $&tran2.dvfb"
echo "xfr_gain = $&gain"
echo "resid_mv = $&resid_mv"
echo "droop_uv = $&droop_uv"
echo "trk_lag_ns = $&lag_ns"
echo "idd_ua = $&idd_ua"
echo "vfb_kick_xfr_mv = $&kick_xfr"
echo "vfb_kick_az_mv = $&kick_az"
echo "vfb_kick_mv = $&kick"
echo "xfr_gain_fine = $&gainf"
echo "resid_fine_mv = $&residf_mv"
echo "droop_fine_uv = $&droopf_uv"
echo "fine_dvfb_mv = $&edge_mv"

* share of the transfer that a pulse of n cycles moves, against the whole pulse
let last = n_xfr - 1
let span = tran1.settle[last] - tran2.settle[last]
let spanf = tran1.settlef[last] - tran2.settlef[last]
let n = 0
while n < n_xfr
  let share = (tran1.settle[n] - tran2.settle[n])/span
  let cycles = n + 1
  echo "xfr_settle $&cycles $&share"
  let n = n + 1
end
let n = 0
while n < n_xfr
  let share = (tran1.settlef[n] - tran2.settlef[n])/spanf
  let cycles = n + 1
  echo "xfr_settle_fine $&cycles $&share"
  let n = n + 1
end
.endc
.end
