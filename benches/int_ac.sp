int_ac: integrator loop gain with C1, the column load and C2, at RAMP = vramp
.include $ROOT/blocks/integrator_core.spice
.include $ROOT/benches/lib/column_load.spice

.param vramp=0.9

* supplies and references
Vdd vdd 0 {vdd}
Vh vh_src 0 1.3
Rh vh_src vh 100
Ch vh 0 1n
Vsig vsig 0 0.9
Vc2 c2ref 0 1.3

* control lines: reset open, mirror steered into the summing node
Vrst rst 0 0
Vrstb rstb 0 {vdd}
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

* integrator, loop broken at the op-amp input gate
Xint vdd 0 vh vb0 vb1 rst rstb run runb ib ramp sum inn ma ma vh integrator_core
Lbreak sum inn 1e9
Cbreak inn inj 1
Vinj inj 0 dc 0 ac 1

* DC path across C1 that puts RAMP at vramp; open at every frequency of interest
Vhold sum hold {1.3 - vramp}
Lhold hold ramp 1e12

* load
Xload ramp sense vdd 0 vdd vsig vbn column_load
XC2 sense c2ref sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.control
op

* saturation margin of the op-amp and mirror devices (BSIM4 gives both as magnitudes for PMOS too)
let margin = 10
let headroom = @m.xint.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xint.xm1.msky130_fd_pr__nfet_01v8[vdsat]
if headroom < margin
  let margin = headroom
end
let headroom = @m.xint.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xint.xm2.msky130_fd_pr__nfet_01v8[vdsat]
if headroom < margin
  let margin = headroom
end
let headroom = @m.xint.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xint.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if headroom < margin
  let margin = headroom
end
let headroom = @m.xint.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xint.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if headroom < margin
  let margin = headroom
end
let headroom = @m.xint.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xint.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if headroom < margin
  let margin = headroom
end
let headroom = @m.xint.xmb1.msky130_fd_pr__nfet_01v8[vds] - @m.xint.xmb1.msky130_fd_pr__nfet_01v8[vdsat]
if headroom < margin
  let margin = headroom
end
let headroom = @m.xint.xmb2.msky130_fd_pr__nfet_01v8[vds] - @m.xint.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
if headroom < margin
  let margin = headroom
end
let headroom = @m.xint.xm0.msky130_fd_pr__pfet_01v8[vds] - @m.xint.xm0.msky130_fd_pr__pfet_01v8[vdsat]
if headroom < margin
  let margin = headroom
end
let headroom = @m.xint.xmc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xint.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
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
