store_noise: noise that the offset store holds when reset opens (.noise estimate), and the phase margin of its reset loop
* ngspice's .noise is stationary, so the deck runs it once in each of the store's two reset states and joins
* them by hand: the narrow path has the last seq_n_quiet cycles of reset to forget the wide band's variance,
* sigma^2 = sigma_narrow^2 + (sigma_wide^2 - sigma_narrow^2) exp(-2 t / tau), with tau the narrow path's own time
* constant from an AC run. The band starts at 10 kHz, because slower op-amp noise is still there when the ramp
* runs and cancels against the stored sample.

.include $ROOT/blocks/integrator_core.spice
.include $ROOT/blocks/integrator_az.spice
.include $ROOT/benches/lib/column_load.spice
.include $ROOT/build/seq_counts.spice

* KLU gives wrong .noise results
.options sparse

.param wide_on=0
.csparam t_quiet={seq_n_quiet*8n}

* supplies and references
Vdd vdd 0 {vdd}
Vvh_s vh_s 0 1.3
Rh vh_s vh 100
Ch vh 0 1n
Vsig vsig 0 0.9
Vc2 c2ref 0 1.3

* reset: C1 shorted, INP on VH, the store's plate on RAMP through the wide path when wide_on is 1
Vrst rst 0 {vdd}
Vrstb rstb 0 0
Vwide wide 0 {wide_on*vdd}
Vwideb wideb 0 {(1 - wide_on)*vdd}
Varm arm 0 0
Varmb armb 0 {vdd}
Vrun run 0 0
Vrunb runb 0 {vdd}

* bias current and comparator tail bias
Iib vdd ib 10u
Ibn vdd vbn 2u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica of the vi wide-swing reference
Iref vb0 0 0.98u
XR0 ra0 vb0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR1 vb0 vb1 ra0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR2 vb1 vb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ib1 vb1 0 1u

* integrator in reset with its store, the column load and C2; a test current into the store's plate
Xint vdd 0 vh vb0 vb1 rst rstb run runb arm ib ramp sum sum ma ma inp integrator_core
Xaz vdd 0 vh rst rstb wide wideb arm armb ramp inp integrator_az
Xload ramp sense vdd 0 vdd vsig vbn column_load
XC2 sense c2ref sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC2b sense c2ref sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Itest 0 xaz.a dc 0 ac 1

* the same in a copy of its own, its reset loop broken at the op-amp input gate
Vvh_s2 vh_s2 0 1.3
Rh2 vh_s2 vh2 100
Ch2 vh2 0 1n
Iib2 vdd ib2 10u
Xint2 vdd 0 vh2 vb0 vb1 rst rstb run runb arm ib2 ramp2 sum2 inn2 ma2 ma2 inp2 integrator_core
Xaz2 vdd 0 vh2 rst rstb wide wideb arm armb ramp2 inp2 integrator_az
Xload2 ramp2 sense2 vdd 0 vdd vsig vbn column_load
XC2c sense2 c2ref sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC2d sense2 c2ref sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Lbreak sum2 inn2 1e9
Cbreak inn2 inj 1
Vinj inj 0 dc 0 ac 1

* .noise needs an input source; this one drives nothing of the circuit
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k

* the corner's temperature, for kT/C
Btemp tk 0 v=temper
Rtemp tk 0 1k

.control
let kb = 1.380649e-23

* the narrow state first, then the wide one
let state = 0
while state < 2
  if state = 1
    alterparam wide_on = 1
    reset
  end
  op
  set kelvin = $&v(tk)

  ac dec 40 1 1e9
  let freq = real(frequency)
  let npts = length(freq)

  * the store's own time constant: where the impedance at its plate, against INP, falls 3 dB
  let zplate = abs(v(xaz.a) - v(inp))
  let rpath = zplate[0]
  let found = 0
  let f3 = 0
  let k = 1
  while k < npts
    if found = 0
      if zplate[k] < rpath/sqrt(2)
        let x = (zplate[k-1] - rpath/sqrt(2))/(zplate[k-1] - zplate[k])
        let f3 = exp(ln(freq[k-1]) + x*(ln(freq[k]) - ln(freq[k-1])))
        let found = 1
      end
    end
    let k = k + 1
  end
  if found = 0
    echo "ERROR: the store's plate impedance never falls 3 dB"
    quit 1
  end
  let tau = 1/(2*pi*f3)
  let cpath = tau/rpath

  * reset loop through the store, first 0 dB crossing interpolated in log frequency
  let loop = -v(sum2)/v(inn2)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  let found = 0
  let phase_ugf = 0
  let k = 1
  while k < npts
    if found = 0
      if loopdb[k] < 0
        if loopdb[k-1] >= 0
          let x = loopdb[k-1]/(loopdb[k-1] - loopdb[k])
          let phase_ugf = loopph[k-1] + x*(loopph[k] - loopph[k-1])
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  if found = 0
    echo "ERROR: the reset loop gain never crosses 0 dB"
    quit 1
  end
  let pm = 180 + phase_ugf
  * the unwrapped phase may start a turn away from zero
  while pm > 180
    let pm = pm - 360
  end
  while pm <= -180
    let pm = pm + 360
  end

  if state = 0
    set tau_narrow = $&tau
    set r_narrow = $&rpath
    set c_narrow = $&cpath
    set pm_narrow = $&pm
  else
    set tau_wide = $&tau
    set pm_wide = $&pm
  end

  * the totals are the last plot that the analysis writes
  noise v(xaz.a, inp) vnin dec 20 10k 1g
  let sigma = onoise_total
  if state = 0
    set sigma_narrow = $&sigma
  else
    set sigma_wide = $&sigma
  end
  let state = state + 1
end

let tau_n = $tau_narrow
let sn = $sigma_narrow
let sw = $sigma_wide
let kt = sqrt(kb*($kelvin + 273.15)/$c_narrow)

* kT/C of the narrow path is a floor that its own noise must reach; a silent resistor or switch would not
if sn < 0.95*kt
  echo "ERROR: the narrow state's noise, $&sn V, lies under kT/C, $&kt V: a device of the path makes no noise"
  quit 1
end
* both states hold kT/C, and the wide one more of the op-amp's noise; far less points at a dead path
if sw < 0.9*sn
  echo "ERROR: the wide state, $&sw V, is quieter than the narrow one, $&sn V"
  quit 1
end

let held = sqrt(sn^2 + (sw^2 - sn^2)*exp(-2*t_quiet/tau_n))
let held_uv = 1e6*held
let kt_uv = 1e6*kt
let narrow_uv = 1e6*sn
let wide_uv = 1e6*sw
let tau_ns = 1e9*tau_n
let tau_wide_ns = 1e9*$tau_wide
let rpath_kohm = $r_narrow/1e3
let cpath_pf = 1e12*$c_narrow
let pm_n = $pm_narrow
let pm_w = $pm_wide
let pm_worst = pm_n
if pm_w < pm_worst
  let pm_worst = pm_w
end
echo "store_noise_uv = $&held_uv"
echo "store_kt_uv = $&kt_uv"
echo "store_narrow_uv = $&narrow_uv"
echo "store_wide_uv = $&wide_uv"
echo "store_tau_ns = $&tau_ns"
echo "store_tau_wide_ns = $&tau_wide_ns"
echo "store_path_kohm = $&rpath_kohm"
echo "store_path_pf = $&cpath_pf"
echo "store_pm_narrow_deg = $&pm_n"
echo "store_pm_wide_deg = $&pm_w"
echo "store_pm_deg = $&pm_worst"
.endc
.end
