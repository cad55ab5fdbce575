gabramp ramp noise at mid-ramp (.noise estimate, 100 kHz to 50 MHz at the ladder end)
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
* estimate at a frozen mid-ramp operating point. The switched capacitor C01 is frozen with both
* switches open, and a kit poly resistor of 1/(f0 C01) from VREF to X stands in for it; its noise
* approximates the switched capacitor's below f0/2.

.include $ROOT/blocks/integrator.spice
.include $ROOT/benches/lib/column_load.spice

* KLU gives wrong .noise results
.options sparse itl1=1000

Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* references through 200 ohm with 100 pF
Vvh_s vh_s 0 1.3 ac 1
Rvh vh_s vh 200
Cvh vh 0 100p
Vvl_s vl_s 0 0.5
Rvl vl_s vl 200
Cvl vl 0 100p
Vvcm_s vcm_s 0 0.5
Rvcm vcm_s vcm 200
Cvcm vcm 0 100p
Vvref_s vref_s 0 1.3
Rvref vref_s vref 200
Cvref vref 0 100p
Vvpre vpre 0 0.85

* control levels frozen mid-ramp: RUN and ARM on, RST and WIDE off, AZ and TRK closed, FINE on, C01's switches open
Vhi hi 0 {vdd}
Vlo lo 0 0

Xbias vdd 0 ib_int ib_err ib_vi ib_vco bias
XMvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvi vdd 0 vref vcm lo hi lo hi ib_vi vb0f vb1f x vi
Xint vdd 0 vh vb0f vb1f lo hi lo hi hi lo hi lo ib_int ramp integrator
Xerr vdd 0 sense vl vh hi lo hi lo lo hi lo hi hi lo vpre ib_err vfb erramp
Xload ramp sense vddc 0 vddc vsig vbn column_load
Ibn vddc vbn 2u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsig vsig 0 0.9

* Switched-capacitor stand-in, 1/(f0 C01), about 820 kohm. At lock f0 settles where the mirror gives
* C1 S, so the resistor's length is trimmed to that current before the noise run.
.param rlen=1262
Xrsc vref x 0 sky130_fd_pr__res_high_po w=0.5 l={rlen}

* Mid-ramp DC path, bench only: 0.4 V in series with 1 MH across C1 carries I_REF from the summing
* node to RAMP, so RAMP sits at 0.9 V with the op-amp in its own loop. The inductor is open at 100 kHz.
Vmid xint.sum mid 0.4
Lmid mid ramp 1e6

* The offset store holds INP on Caz outside reset, which leaves it no DC path: a bench-only inductor gives
* it VH's level and is open in band.
Linp xint.inp vh 1e6

.control
op

* The untrimmed stand-in already sits within the resistor's corner spread of the lock current. A current far
* from it means a dead or railed reference, which trimming must not hide.
let untrimmed = i(vmid) / 0.9766e-6
if abs(untrimmed - 1) > 0.25
  echo "noise: the untrimmed stand-in gives $&untrimmed of the lock current; the reference is not working"
  quit 1
end
let trimmed = 1262 * i(vmid) / 0.9766e-6
alterparam rlen = $&trimmed
reset
op
let vramp = v(ramp)
let vsum = v(xint.sum)
let iref = i(vmid)
echo "ramp_v = $&vramp"
if abs(vramp - 0.9) > 0.02
  echo "noise: RAMP sits at $&vramp V, not at the 0.9 V of mid-ramp: the operating point is wrong"
  quit 1
end
if abs(vsum - 1.3) > 0.02
  echo "noise: the summing node sits at $&vsum V, not at VH: the op-amp has lost its loop"
  quit 1
end
let mirror = iref * 1e6
let vsd_source = v(vdd) - v(xint.ma)
let vsd_cascode = v(xint.ma) - v(xint.sum)
echo "mirror_ua = $&mirror"
if abs(mirror / 0.9766 - 1) > 0.05
  echo "noise: the mirror runs at $&mirror uA, more than 5 % from I_REF (C1 S, 0.9766 uA)"
  quit 1
end
if (vsd_source < 0.1) | (vsd_cascode < 0.1)
  echo "noise: the mirror is out of saturation (V_SD $&vsd_source V and $&vsd_cascode V)"
  quit 1
end
noise v(sense) vvh_s dec 40 100k 50meg
* the totals are the last plot that the analysis writes
let total = onoise_total * 1e6
echo "noise_uvrms = $&total"
* output noise density at the ladder end; the spectrum is the plot before the totals
setplot previous
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
