err_ac: error amplifier loop gain in the auto-zero and transfer connections, in acquisition and in fine
.include $ROOT/blocks/erramp.spice

* The loop is broken at the OTA's inverting gate by double injection (two AC runs), which keeps the
* operating point. Each copy has its own references so that the copies do not couple.
.param vac=1 iac=0

.subckt refs VR VL IBN VDD
Ib VDD IBN 10u
Vr VRS 0 1.3
Rr VRS VR 200
Cr VR 0 100p
Vl VLS 0 0.5
Rl VLS VL 200
Cl VL 0 100p
.ends refs

* auto-zero connection, SENSE held at vs
.subckt azloop VDD vs=1.3 fine=0
Xref VR VL IBN VDD refs
Vs SS 0 {vs}
Rs SS SENSE 1k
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
Vvpre VPRE 0 0.85
* VFB is a held node; a 1 GOhm path gives it the lock level for the operating point
Vhold FBH 0 0.85
Rhold FBH VFB 1G
XOTA VDD 0 VR INN OUT IBN erramp_ota
XNET VDD 0 SENSE VL VR AZ AZB TRK TRKB XFR XFRB PRE PREB FINE FINEB VPRE VFB ISL OUT erramp_net
Vinj INN ISL dc 0 ac {vac}
Iinj 0 ISL dc 0 ac {iac}
.ends azloop

* transfer connection, a DC servo on the island holds VFB at vt
.subckt xfrloop VDD vt=0.85 fine=0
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
Vfine FINE 0 {fine*vdd}
Vfineb FINEB 0 {(1 - fine)*vdd}
Vvpre VPRE 0 0.85
* the island holds charge; a 1 GOhm servo path sets the operating point only
Bservo SRV 0 V = V(VR) + V(VFB) - {vt}
Rservo SRV ISL 1G
XOTA VDD 0 VR INN OUT IBN erramp_ota
XNET VDD 0 SENSE VL VR AZ AZB TRK TRKB XFR XFRB PRE PREB FINE FINEB VPRE VFB ISL OUT erramp_net
Vinj INN ISL dc 0 ac {vac}
Iinj 0 ISL dc 0 ac {iac}
.ends xfrloop

Vdd VDD 0 {vdd}
Xa1 VDD azloop vs=0.5
Xa2 VDD azloop vs=0.9
Xa3 VDD azloop vs=1.3
Xa4 VDD azloop vs=0.5 fine=1
Xa5 VDD azloop vs=0.9 fine=1
Xa6 VDD azloop vs=1.3 fine=1
Xx1 VDD xfrloop vt=0.6
Xx2 VDD xfrloop vt=0.85
Xx3 VDD xfrloop vt=1.1
Xx4 VDD xfrloop vt=0.6 fine=1
Xx5 VDD xfrloop vt=0.85 fine=1
Xx6 VDD xfrloop vt=1.1 fine=1

.control
op
let sat = 10
foreach c xa1 xa2 xa3 xa4 xa5 xa6 xx1 xx2 xx3 xx4 xx5 xx6
  foreach d xm1 xm2 xm5 xm9 xm10 xm11 xm12 xm13 xmbp
    let m = 1000
    let m = abs(@m.{$c}.xota.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$c}.xota.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
    if m > 999
      echo "ERROR: no operating point for $d of $c"
      quit 1
    end
    if m < sat
      let sat = m
    end
  end
  foreach d xm3 xm4 xm7 xm8 xm14 xmbn
    let m = 1000
    let m = abs(@m.{$c}.xota.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$c}.xota.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
    if m > 999
      echo "ERROR: no operating point for $d of $c"
      quit 1
    end
    if m < sat
      let sat = m
    end
  end
end
let sat_mv = 1000*sat

* run 1 injects a voltage, run 2 a current
ac dec 40 1 1e9
setplot ac1
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1 1e9
setplot ac2

* T = -G/(Yo + Yi) from Yi = ib1/vy1, r = vx1/vy1, Yo = 1/(v2 (1 - r)), G = Yi + r Yo
let pm = 1000
let pmx = 1000
let pm_fine = 1000
let pmx_fine = 1000
let ugf_az = 0
let k = 0
foreach c xa1 xa2 xa3 xa4 xa5 xa6 xx1 xx2 xx3 xx4 xx5 xx6
  let vy1 = ac1.v({$c}.inn)
  let vx1 = ac1.v({$c}.isl)
  let ib1 = -ac1.v.{$c}.vinj#branch
  let v2 = ac2.v({$c}.isl)
  let yi = ib1/vy1
  let r = vx1/vy1
  let yo = 1/(v2*(1 - r))
  let lg = -(yi + r*yo)/(yo + yi)
  let lgdb = db(lg)
  let lgph = 180/pi*cph(lg)
  if k = 2
    let a0_db = lgdb[0]
  end
  let ugf = -1
  meas ac ugf when lgdb=0 fall=1 > /dev/null
  if ugf < 0
    echo "ERROR: loop gain of $c never crosses 0 dB"
    quit 1
  end
  let phu = -1000
  meas ac phu find lgph at=ugf > /dev/null
  if phu < -999
    echo "ERROR: no phase at the crossover of $c"
    quit 1
  end
  let pmc = 180 + phu
  echo "$c: crossover $&ugf Hz, margin $&pmc deg"
  if k < 6
    if pmc < pm
      let pm = pmc
      let ugf_az = ugf
    end
    if k > 2 and pmc < pm_fine
      let pm_fine = pmc
    end
  else
    if pmc < pmx
      let pmx = pmc
    end
    if k > 8 and pmc < pmx_fine
      let pmx_fine = pmc
    end
  end
  let k = k + 1
end
let ugf_mhz = ugf_az/1e6

echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_xfr_deg = $&pmx"
echo "pm_fine_deg = $&pm_fine"
echo "pm_xfr_fine_deg = $&pmx_fine"
echo "a0_db = $&a0_db"
echo "sat_margin_mv = $&op1.sat_mv"
.endc
.end
