int_ac: integrator loop gain with C1, the column load and C2, at RAMP = vramp
.include $ROOT/blocks/integrator_core.spice
.include $ROOT/blocks/integrator_az.spice
.include $ROOT/benches/lib/column_load.spice

.param vramp=0.9

* supplies and references
Vdd vdd 0 {vdd}
Vh vh_src 0 1.3
Rh vh_src vh 100
Ch vh 0 1n
Vsig vsig 0 0.9
Vc2 c2ref 0 1.3

* control lines: reset open, store armed, mirror steered into the summing node
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vwide wide 0 0
Vwideb wideb 0 {vdd}
Varm arm 0 {vdd}
Varmb armb 0 0
Vrun run 0 {vdd}
Vrunb runb 0 0

* bias current and comparator tail bias
Iib vdd ib 10u
Ibn vdd vbn 2u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica of the vi wide-swing reference; the lvt diode puts the reference device near 0.2 V of V_SD
Iref vb0 0 0.98u
XR0 ra0 vb0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR1 vb0 vb1 ra0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR2 vb1 vb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ib1 vb1 0 1u

* integrator with its offset store, loop broken at the op-amp input gate
Xint vdd 0 vh vb0 vb1 rst rstb run runb arm ib ramp sum inn ma ma inp integrator_core
Xaz vdd 0 vh rst rstb wide wideb arm armb ramp inp integrator_az
Lbreak sum inn 1e9
Cbreak inn inj 1
Vinj inj 0 dc 0 ac 1

* DC path across C1 that puts RAMP at vramp, and VH's level on the stored input, which floats on Caz in the
* ramp; both are open at every frequency of interest
Vhold sum hold {1.3 - vramp}
Lhold hold ramp 1e12
Linp inp vh 1e12

* load
Xload ramp sense vdd 0 vdd vsig vbn column_load
* C2 as the error amplifier draws it, two plates of 1 pF
XC2 sense c2ref sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC2b sense c2ref sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Saturation copies: a bench-side device of the same type and size for each core device whose margin is read,
* its terminals driven from the core's nodes through controlled sources. The core's own devices are renamed in the
* extracted netlist, so the copies give V_DS and V_DSAT under names that hold for both netlists, and they do not
* load the core.
Ed1 c_d1 0 xint.d1 0 1
Einn c_inn 0 inn 0 1
Etail c_tail 0 xint.tail 0 1
Eo1 c_o1 0 xint.o1 0 1
Evh c_vh 0 vh 0 1
Einp c_inp 0 inp 0 1
Eramp c_ramp 0 ramp 0 1
Eib c_ib 0 ib 0 1
Ema c_ma 0 ma 0 1
Evb0 c_vb0 0 vb0 0 1
Emo c_mo 0 xint.mo 0 1
Evc c_vc 0 xint.vc 0 1
Ertail c_rtail 0 xint.rtail 0 1
Efa c_fa 0 xint.fa 0 1
Efr c_fr 0 xint.fr 0 1
Era c_ra 0 xint.ra 0 1
Erm c_rm 0 xint.rm 0 1
Ebm c_bm 0 xint.bm 0 1
Ebtail c_btail 0 xint.btail 0 1
Edump c_dump 0 xint.dump 0 1

* op-amp
Xcm1 c_d1 c_inn c_tail 0 sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
Xcm2 c_o1 c_inp c_tail 0 sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
Xcm3 c_d1 c_d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcm4 c_o1 c_d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcm5 c_ramp c_o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
Xcmb1 c_tail c_ib 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xcmb2 c_ramp c_ib 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* mirror source device and cascode
Xcm0 c_ma c_vb0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcmc c_mo c_vc c_ma vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* regulator tail, followers, pair and load
Xcmb4 c_rtail c_ib 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xcmb5 c_fa c_ib 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xcmb6 c_fr c_ib 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xcmf1 vdd c_ma c_fa 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmf2 vdd c_ra c_fr 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmg1 c_rm c_fr c_rtail 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmg2 c_vc c_fa c_rtail 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmg3 c_rm c_rm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmg4 c_vc c_rm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dump buffer and its tail
Xcmd1 c_bm c_vh c_btail 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmd2 c_dump c_dump c_btail 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmd3 c_bm c_bm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmd4 c_dump c_bm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmb3 c_btail c_ib 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
.control
op

* signed saturation margin V_DS - V_DSAT of the copies, negative for a device in triode
* (BSIM4 gives both as magnitudes for PMOS too)
let margin = 10
foreach d xcm1 xcm2 xcmb1 xcmb2 xcmb4 xcmb5 xcmb6 xcmg1 xcmg2 xcmd1 xcmd2 xcmb3
  let headroom = @m.{$d}.msky130_fd_pr__nfet_01v8[vds] - @m.{$d}.msky130_fd_pr__nfet_01v8[vdsat]
  if headroom < margin
    let margin = headroom
  end
end
foreach d xcmf1 xcmf2
  let headroom = @m.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if headroom < margin
    let margin = headroom
  end
end
foreach d xcm3 xcm4 xcm5 xcmc xcmg3 xcmg4 xcmd3 xcmd4
  let headroom = @m.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  if headroom < margin
    let margin = headroom
  end
end
let headroom = @m.xcm0.msky130_fd_pr__pfet_01v8[vds] - @m.xcm0.msky130_fd_pr__pfet_01v8[vdsat]
if headroom < margin
  let margin = headroom
end
let margin_mv = 1000*margin
set sat_margin = $&margin_mv

ac dec 40 1 1e9
let loop = -v(sum)/v(inn)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let gaindb = db(v(ramp)/v(inn))

* first 0 dB crossing of the loop gain, interpolated in log frequency
let npts = length(loopdb)
let freq = real(frequency)
let found = 0
let ugf = 0
let phase_ugf = 0
let k = 1
while k < npts
  if found = 0
    if loopdb[k] < 0
      if loopdb[k-1] >= 0
        let x = loopdb[k-1]/(loopdb[k-1] - loopdb[k])
        let ugf = exp(ln(freq[k-1]) + x*(ln(freq[k]) - ln(freq[k-1])))
        let phase_ugf = loopph[k-1] + x*(loopph[k] - loopph[k-1])
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 0
  echo "error: loop gain never crosses 0 dB"
  quit 1
end
let pm = 180 + phase_ugf

let a0 = gaindb[0]

echo "pm_deg = $&pm"
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
echo "a0_db = $&a0"
echo "sat_margin_mv = $sat_margin"
.endc
.end
