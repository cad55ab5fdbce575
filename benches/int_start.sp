int_start: integrator from reset into the ramp, start level and first codes of the ramp under the op-amp's offset
.include $ROOT/blocks/integrator_core.spice
.include $ROOT/blocks/integrator_az.spice
.include $ROOT/blocks/integrator.spice
.include $ROOT/benches/lib/column_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* one whole period, then the next reset, hold and ramp up to code 32, at the sequencer's counts
.include $ROOT/build/seq_counts.spice
.param tc=8n te=0.15n
.param twide1={seq_wide_off*tc} thold1={seq_n_reset*tc} tarm1={seq_arm_on*tc} trun1={seq_run_on*tc}
.param tcal1={seq_sample*tc}
.param trst2={seq_period*tc} twide2={(seq_period + seq_wide_off)*tc} thold2={(seq_period + seq_n_reset)*tc}
.param tarm2={(seq_period + seq_arm_on)*tc} trun2={(seq_period + seq_run_on)*tc}
.param tcode0={(seq_period + seq_code0)*tc}
.csparam t_code01={seq_code0*tc} t_cal1={tcal1} t_run2={trun2} t_code0={tcode0} t_code={tc}
.csparam t_stop={tcode0 + 33*tc}

* supplies and references
Vdd vdd 0 {vdd}
Vh vh_src 0 1.3
Rh vh_src vh 100
Ch vh 0 1n
Vsig vsig 0 0.9
Vc2 c2ref 0 1.3

* the sequencer's lines, each through a kit buffer and a kit inverter as in the top level
Vrst rst 0 pwl(0 {vdd} {thold1} {vdd} {thold1+te} 0 {trst2} 0 {trst2+te} {vdd} {thold2} {vdd} {thold2+te} 0)
Vwide wide 0 pwl(0 {vdd} {twide1} {vdd} {twide1+te} 0 {trst2} 0 {trst2+te} {vdd} {twide2} {vdd} {twide2+te} 0)
Varm arm 0 pwl(0 0 {tarm1} 0 {tarm1+te} {vdd} {tcal1} {vdd} {tcal1+te} 0 {tarm2} 0 {tarm2+te} {vdd})
Vrun run 0 pwl(0 0 {trun1} 0 {trun1+te} {vdd} {tcal1} {vdd} {tcal1+te} 0 {trun2} 0 {trun2+te} {vdd})
Xbuf_rst rst 0 0 vdd vdd rst_t sky130_fd_sc_hd__buf_2
Xinv_rst rst 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_2
Xbuf_wide wide 0 0 vdd vdd wide_t sky130_fd_sc_hd__buf_2
Xinv_wide wide 0 0 vdd vdd wide_b sky130_fd_sc_hd__inv_2
Xbuf_arm arm 0 0 vdd vdd arm_t sky130_fd_sc_hd__buf_2
Xinv_arm arm 0 0 vdd vdd arm_b sky130_fd_sc_hd__inv_2
Xbuf_run run 0 0 vdd vdd run_t sky130_fd_sc_hd__buf_2
Xinv_run run 0 0 vdd vdd run_b sky130_fd_sc_hd__inv_2

* bias current and comparator tail bias
Iib vdd ib 10u
Ibn vdd vbn 2u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica of the vi wide-swing reference; the second run trims its current to the locked slope
.param iref=0.98u
Iref vb0 0 {iref}
XR0 ra0 vb0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR1 vb0 vb1 ra0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR2 vb1 vb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ib1 vb1 0 1u

* integrator and its load
Xint vdd 0 vh vb0 vb1 rst_t rst_b wide_t wide_b arm_t arm_b run_t run_b ib ramp integrator
Xload ramp sense vdd 0 vdd vsig vbn column_load
* C2 as the error amplifier draws it, two plates of 1 pF
XC2 sense c2ref sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC2b sense c2ref sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.control
save v(ramp) v(sense) v(vh)

* first run: the previous ramp at the design current
tran 0.5n $&t_stop 0 0.5n
let start1 = -1
let end1 = -1
meas tran start1 find v(sense) at=t_code01 > /dev/null
meas tran end1 find v(sense) at=t_cal1 > /dev/null
if start1 < 0 or end1 < 0
  echo "ERROR: a measurement of the first run failed"
  quit 1
end
if end1 > 0.7 or end1 < 0.3
  echo "ERROR: the previous ramp ended at $&end1 V"
  quit 1
end

* Mismatch moves the mirror ratio, and with it the slope and the pre-roll shortfall at code 0.
* The loop would hold the slope, so the second run scales the reference current to end at VL.
let trim = (start1 - 0.5)/(start1 - end1)
let iref_trim = 0.98u*trim
alterparam iref = $&iref_trim
reset
tran 0.5n $&t_stop 0 0.5n

* RAMP rests at VH and the lift from ARM on, until the RUN edge
let tbefore = t_run2 - 2n
let rest = -1
let vhrest = -1
let code0 = -1
let vhcode0 = -1
let sense0 = -1
let start2 = -1
let end2 = -1
meas tran rest find v(ramp) at=tbefore > /dev/null
meas tran vhrest find v(vh) at=tbefore > /dev/null
meas tran code0 find v(ramp) at=t_code0 > /dev/null
meas tran vhcode0 find v(vh) at=t_code0 > /dev/null
meas tran sense0 find v(sense) at=t_code0 > /dev/null
meas tran start2 find v(sense) at=t_code01 > /dev/null
meas tran end2 find v(sense) at=t_cal1 > /dev/null
if rest < 0 or vhrest < 0 or code0 < 0 or vhcode0 < 0 or sense0 < 0 or start2 < 0 or end2 < 0
  echo "ERROR: a measurement of the second run failed"
  quit 1
end

* first codes: SENSE at the edges of codes 0 to 32, against the line through the first and last, in the mean
* step of these codes, since the loop does not hold the slope here
let ncodes = 32
let levels = vector(ncodes + 1)
let k = 0
while k <= ncodes
  let tk = t_code0 + k*t_code
  let level = -1
  meas tran level find v(sense) at=$&tk > /dev/null
  if level < 0
    echo "ERROR: SENSE at code $&k was not found"
    quit 1
  end
  let levels[k] = level
  let k = k + 1
end
let step = (levels[0] - levels[ncodes])/ncodes
if step <= 0
  echo "ERROR: the ramp does not fall over its first codes"
  quit 1
end
let inl_worst = 0
let dnl_worst = 0
let dnl_code0 = 0
let k = 0
while k <= ncodes
  let inl = (levels[k] - (levels[0] - k*step))/step
  if abs(inl) > abs(inl_worst)
    let inl_worst = inl
  end
  if k < ncodes
    let dnl = (levels[k] - levels[k+1] - step)/step
    if k = 0
      let dnl_code0 = dnl
    end
    if abs(dnl) > abs(dnl_worst)
      let dnl_worst = dnl
    end
  end
  let k = k + 1
end
let inl_first = abs(inl_worst)
let dnl_first = abs(dnl_worst)
let step_uv = 1e6*step

let rest_mv = 1000*(rest - vhrest)
let code0_mv = 1000*(code0 - vhcode0)
let span_error_mv = 1000*(start2 - end2 - (tran1.start1 - 0.5))
echo "rest_offset_mv = $&rest_mv"
echo "code0_offset_mv = $&code0_mv"
echo "code0_v = $&sense0"
echo "trim_ratio = $&tran1.trim"
echo "previous_end_v = $&end2"
echo "trim_miss_mv = $&span_error_mv"
echo "inl_first_lsb = $&inl_first"
echo "dnl_first_lsb = $&dnl_first"
echo "inl_first_signed_lsb = $&inl_worst"
echo "dnl_first_signed_lsb = $&dnl_worst"
echo "dnl_code0_lsb = $&dnl_code0"
echo "first_step_uv = $&step_uv"
.endc
.end
