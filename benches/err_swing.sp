err_swing: output swing of the error amplifier's OTA, where its open-loop gain falls 6 dB below its peak
.include $ROOT/blocks/erramp.spice

* The OTA runs in a bench-only feedback of 1/100 from OUT to its inverting input about VR, so a sweep of a
* few millivolts at the input walks OUT over its whole range while the loop holds it near its linear region.
* The open-loop gain is read from the slopes of OUT and of the differential input along the sweep. The model
* clamps VFB to the range where that gain stays within 6 dB of its peak.

.param beta=0.01

Vdd VDD 0 {vdd}
Ib VDD IB 10u
Vvr VR 0 1.3
Vs VS 0 0
Efb INN VR vol='{beta}*(V(OUT) - V(VR)) + V(VS)'
XOTA VDD 0 VR INN OUT IB erramp_ota
* C4 and CH as the load
Cl OUT 0 3.8p

.control
dc Vs -12m 12m 20u
let vin = v(inn) - v(vr)
let gain = -deriv(v(out))/deriv(vin)
let peak = -1
meas dc peak max gain > /dev/null
if peak <= 1000
  echo "ERROR: the OTA's open-loop gain peaks at $&peak"
  quit 1
end
let half = peak/2
let high = -1
let low = -1
meas dc high find v(out) when gain=half cross=1 > /dev/null
meas dc low find v(out) when gain=half cross=last > /dev/null
if high < 0 or low < 0 or low >= high
  echo "ERROR: the gain does not fall to half its peak at both ends of the sweep"
  quit 1
end
let peak_db = db(peak)
echo "gain_peak_db = $&peak_db"
echo "swing_high_v = $&high"
echo "swing_low_v = $&low"
.endc
.end
