* startup: bias generator start-up from a 1 us supply ramp
.include $ROOT/blocks/bias.spice

* receiving diodes
.subckt ib_load D VSS
XM1 D D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ib_load

Vdd VDD 0 PWL(0 0 1u {vdd})
Xbias VDD 0 INT ERR VI VCO bias
Vint INT INT_LOAD 0
Xl1 INT_LOAD 0 ib_load
Xl2 ERR 0 ib_load
Xl3 VI 0 ib_load
Xl4 VCO 0 ib_load

.control
save v(vdd) i(vint)
tran 2n 12u
linearize

* final current, mean over the last 2 us
let t = time
let ib = i(vint)
let window = t ge 10u
let ib_end = mean(ib*window)/mean(window)
if ib_end < 1e-6
  echo "error: IB_INT never started"
  quit 1
end

* must hold 1 % from 8 us on, or the run has not settled
let err = abs(ib/ib_end - 1)
let late = t ge 8u
let err_late = vecmax(err*late)
if err_late > 0.01
  echo "error: IB_INT still moves by more than 1 % after 8 us"
  quit 1
end

* supply at 90 %, then the last time outside 1 %
let vdd_end = v(vdd)[length(t)-1]
let below = v(vdd) lt 0.9*vdd_end
let t90 = vecmax(t*below)
let outside = err gt 0.01
let t_last = vecmax(t*outside)
let settle_us = (t_last - t90)*1e6
if settle_us < 0
  let settle_us = 0
end
let ib_ua = ib_end*1e6
echo "settle_us = $&settle_us"
echo "ib_ua = $&ib_ua"
.endc
.end
