rc_ac: loop gain of the mirror's cascode regulator, and the mirror's output resistance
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

* control lines: reset open, store armed, mirror steered into the summing node
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vwide wide 0 0
Vwideb wideb 0 {vdd}
Varm arm 0 {vdd}
Varmb armb 0 0
Vrun run 0 {vdd}
Vrunb runb 0 0

* bias currents and comparator tail bias
Iib vdd ib 10u
Iib2 vdd ib2 10u
Ibn vdd vbn 2u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica of the vi wide-swing reference; the lvt diode puts the reference device near 0.2 V of V_SD
Iref vb0 0 0.98u
XR0 ra0 vb0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR1 vb0 vb1 ra0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR2 vb1 vb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ib1 vb1 0 1u

* integrator in its ramp state, regulator loop broken at the sense gate
Xint vdd 0 vh vb0 vb1 rst rstb run runb arm ib ramp sum sum ma mag inp integrator_core
Xaz vdd 0 vh rst rstb wide wideb arm armb ramp inp integrator_az
Linp inp vh 1e12
Lbreak ma mag 1e9
Cbreak mag inj 1
Vinj inj 0 dc 0 ac 1
Vhold sum hold {1.3 - vramp}
Lhold hold ramp 1e12
Xload ramp sense vdd 0 vdd vsig vbn column_load

* second copy with its summing node driven, for the output resistance of the mirror
Xout vdd 0 vh vb0 vb1 rst rstb run runb arm ib2 rampo sumo vh mo mo vh integrator_core
Vsumo sumo 0 dc 1.3 ac 0
Vrampo rampo 0 {vramp}

.control
op
let vsd = 1000*(v(vdd) - v(ma))
set m0_vsd = $&vsd

ac dec 40 1 1e9
let loop = -v(ma)/v(mag)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)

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
  echo "error: regulator loop gain never crosses 0 dB"
  quit 1
end
let pm = 180 + phase_ugf
set pm_reg = $&pm
let ugf_mhz = ugf/1e6
set ugf_reg = $&ugf_mhz

* output resistance: the real part of the admittance at the summing node, so C1 drops out
alter @vinj[acmag] = 0
alter @vsumo[acmag] = 1
ac lin 1 10 10
let rout = 1e-9/abs(real(i(vsumo)))
set rout_reg = $&rout

echo "pm_deg = $pm_reg"
echo "ugf_mhz = $ugf_reg"
echo "m0_vsd_mv = $m0_vsd"
echo "rout_gohm = $rout_reg"
.endc
.end
