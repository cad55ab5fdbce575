* vi_ac: loop holding X at VCM, with a poly resistor standing in for C01 at 10 MHz
.include $ROOT/blocks/vi.spice

Vdd VDD 0 {vdd}
Iib VDD IB 10u

* references through their source impedance
Vref_src VREF_S 0 1.3
Rref VREF_S VREF 500
Cref VREF 0 100p
Vcm_src VCM_S 0 0.5
Rcm VCM_S VCM 500
Ccm VCM 0 100p

* both switches held open
Vph1 PH1 0 0
Vph1b PH1B 0 {vdd}
Vph2 PH2 0 0
Vph2b PH2B 0 {vdd}

Xvi VDD 0 VREF VCM PH1 PH1B PH2 PH2B IB VB0F VB1F X vi

* 1/(f0 C01) at 10 MHz
XRsc VREF X 0 sky130_fd_pr__res_high_po w=0.35 l=820

* integrator's source device and cascode, into its summing node
XM0 N0 VB0F VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1 OUT VB1F N0 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vout OUT 0 1.3

* Current across the gate resistor XRG is a series voltage in the loop.
* Its far end drives only a gate, so v(xs)/v(xg) is the loop gain.
Iinj xvi.xs xvi.xg dc 0 ac 1u

.control
op

* saturation margin of the OTA, sink and reference stacks, signed: a device in triode reads below zero
let margin = 10
let headroom = abs(@m.xvi.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xvi.xmt.msky130_fd_pr__pfet_01v8[vdsat])
if headroom < margin
  let margin = headroom
end
let headroom = abs(@m.xvi.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvi.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if headroom < margin
  let margin = headroom
end
let headroom = abs(@m.xvi.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvi.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if headroom < margin
  let margin = headroom
end
let headroom = abs(@m.xvi.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xvi.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
if headroom < margin
  let margin = headroom
end
let headroom = abs(@m.xvi.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xvi.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
if headroom < margin
  let margin = headroom
end
let headroom = abs(@m.xvi.xms.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xvi.xms.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if headroom < margin
  let margin = headroom
end
let headroom = abs(@m.xvi.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xvi.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if headroom < margin
  let margin = headroom
end
let headroom = abs(@m.xvi.xm0r.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xvi.xm0r.msky130_fd_pr__pfet_01v8[vdsat])
if headroom < margin
  let margin = headroom
end
let headroom = abs(@m.xvi.xm1r.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvi.xm1r.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if headroom < margin
  let margin = headroom
end
let margin_mv = 1000 * margin
set sat_text = "$&margin_mv"
let iref_ua = i(vout)*1e6
let x_offset_mv = (v(x) - v(vcm))*1e3
set iref_text = "$&iref_ua"
set offset_text = "$&x_offset_mv"

ac dec 40 1 1g
let loop = -v(xvi.xs)/v(xvi.xg)
let mag = db(loop)
let phase = cph(loop)*180/pi
let f = real(frequency)
let n = length(f)
if mag[0] le 0
  echo "error: loop gain below 0 dB at the lowest frequency"
  quit 1
end

* first downward 0 dB crossing
let k = 0
let found = 0
while k lt n - 1
  if mag[k+1] lt 0
    let found = 1
    break
  end
  let k = k + 1
end
if found eq 0
  echo "error: loop gain never crosses 0 dB"
  quit 1
end
let share = mag[k]/(mag[k] - mag[k+1])
let ugf = exp(ln(f[k]) + share*(ln(f[k+1]) - ln(f[k])))
let pm_deg = 180 + phase[k] + share*(phase[k+1] - phase[k])
let ugf_mhz = ugf/1e6

echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "iref_ua = $iref_text"
echo "x_offset_mv = $offset_text"
echo "sat_margin_mv = $sat_text"
.endc
.end
