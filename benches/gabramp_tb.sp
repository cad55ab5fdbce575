gabramp whole circuit: power-up, calibrate periods and measured ramps into the column load
* Run alone from the project's root as `make whole VPRE=0.85`, which writes the corner's header and the
* compiled sequencer into build/whole/. scripts/ramp.py runs this deck with its own VPRE and stop time.

.include $ROOT/blocks/bias.spice
.include $ROOT/blocks/vi.spice
.include $ROOT/blocks/integrator_core.spice
.include $ROOT/blocks/erramp.spice
.include $ROOT/blocks/vco.spice
.include $ROOT/blocks/integrator.spice
.include $ROOT/blocks/gabramp.spice
.include $ROOT/benches/lib/column_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* preset on VFB, reset release, stop time (power-up and two periods, to just past the second code-1024 edge)
.param vpre=0.85 release=0.6u tstop=24.496u
.csparam tstop={tstop}

* supplies from zero
Vdd vdd 0 pwl(0 0 0.4u {vdd})
Vddc vddc 0 pwl(0 0 0.4u {vdd})

* references through 200 Ohm, decoupled at the pin
Vvh_s vh_s 0 1.3
Rvh_s vh_s vh 200
Cvh_s vh 0 100p
Vvl_s vl_s 0 0.5
Rvl_s vl_s vl 200
Cvl_s vl 0 100p
Vvcm_s vcm_s 0 0.5
Rvcm_s vcm_s vcm 200
Cvcm_s vcm 0 100p
Vvref_s vref_s 0 1.3
Rvref_s vref_s vref 200
Cvref_s vref 0 100p
Vvpre_s vpre_s 0 {vpre}
Rvpre_s vpre_s vpre 200
Cvpre_s vpre 0 100p

* column comparator bias and signal side
Ibn vddc vbn 2u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsig vsig 0 0.9

* 125 MHz clock through 50 Ohm with 150 ps edges, and reset
Vclk clk_s 0 pulse(0 1.8 4n 0.15n 0.15n 3.85n 8n)
Rclk clk_s clk 50
Cclk clk 0 20f
Vrstn rstn 0 pwl(0 0 {release} 0 {release + 0.2n} 1.8)

* sequencer in Icarus; the first node of a d_cosim vector is its most significant bit
aadc [rstn clk] [rstn_d clk_d] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12
aseq [rstn_d clk_d] [fine_d arm_d wide_d ready_d code0_d xfr_d run_d trk_d az_d rst_d pre_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["seq.vvp"] delay=1e-12
adac [fine_d arm_d wide_d ready_d code0_d xfr_d run_d trk_d az_d rst_d pre_d]
+ [fine arm wide ready code0 xfr run trk az rst pre] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p
Rready ready 0 1meg

* comparator auto-zero during reset
Xcazb rst 0 0 vddc vddc cazb sky130_fd_sc_hd__inv_2

* gabramp and its column load
Xtop vdd 0 vh vl vcm vref vpre pre rst az trk run xfr wide arm fine ramp sense vfb gabramp
Xload ramp sense vddc 0 cazb vsig vbn column_load

.control
save v(sense) v(ramp) v(vfb) v(xtop.az_t) v(code0) i(vdd) v(vl) v(vh) v(xtop.ph1)
tran 0.5n $&tstop 0 0.5n
wrdata whole.txt v(sense) v(ramp) v(vfb) v(xtop.az_t) v(code0) i(vdd) v(vl) v(vh) v(xtop.ph1)
.endc
.end
