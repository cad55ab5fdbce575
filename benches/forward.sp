gabramp forward path: VCO, vi, integrator, column load and C2 through the first period at a held VFB
* The loop is open: the bench holds the VCO's control at VFB, so V_end against f0 comes from the parts that
* set it, clocked by the VCO's own phases. The error amplifier stays as the far end's load, its C2 tracking
* SENSE through TRK onto the auto-zeroed island. scripts/ramp.py runs this deck at a VFB near lock for a point
* of the forward line V_end = a + b f0 and an in-circuit point of the VCO curve.

.include $ROOT/blocks/bias.spice
.include $ROOT/blocks/vi.spice
.include $ROOT/blocks/integrator_core.spice
.include $ROOT/blocks/integrator_az.spice
.include $ROOT/blocks/integrator.spice
.include $ROOT/blocks/erramp.spice
.include $ROOT/blocks/vco.spice
.include $ROOT/benches/lib/column_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* VCO control, reset release, stop time (power-up and one period, past code 1024)
.param vfb=0.85 release=0.6u tstop=14.184u
.csparam tstop={tstop}

* supplies from zero
Vdd vdd 0 pwl(0 0 0.4u {vdd})
Vddc vddc 0 pwl(0 0 0.4u {vdd})

* references through 200 Ohm, decoupled at the pin
Vvl_s vl_s 0 0.5
Rvl_s vl_s vl 200
Cvl_s vl 0 100p
Vvpre_s vpre_s 0 0.85
Rvpre_s vpre_s vpre 200
Cvpre_s vpre 0 100p
Vvh_s vh_s 0 1.3
Rvh_s vh_s vh 200
Cvh_s vh 0 100p
Vvcm_s vcm_s 0 0.5
Rvcm_s vcm_s vcm 200
Cvcm_s vcm 0 100p
Vvref_s vref_s 0 1.3
Rvref_s vref_s vref 200
Cvref_s vref 0 100p

* the VCO's control, held through 1 kOhm against the ring's kick-back, with C4 and CH beside it
Vvco_fb vco_fb_s 0 {vfb}
Rvco_fb vco_fb_s vco_fb 1k
Cvco_fb vco_fb 0 3.8p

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
adac [fine_d arm_d wide_d ready_d code0_d xfr_d run_d trk_d az_d rst_d pre_d] [fine arm wide ready code0 xfr run trk az rst pre] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p
Rready ready 0 1meg

* control lines through kit cells, as in the top level
Xbuf_pre pre 0 0 vdd vdd pre_t sky130_fd_sc_hd__buf_2
Xinv_pre pre 0 0 vdd vdd pre_b sky130_fd_sc_hd__inv_2
Xbuf_rst rst 0 0 vdd vdd rst_t sky130_fd_sc_hd__buf_2
Xinv_rst rst 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_2
Xbuf_az az 0 0 vdd vdd az_t sky130_fd_sc_hd__buf_2
Xinv_az az 0 0 vdd vdd az_b sky130_fd_sc_hd__inv_2
Xbuf_trk trk 0 0 vdd vdd trk_t sky130_fd_sc_hd__buf_2
Xinv_trk trk 0 0 vdd vdd trk_b sky130_fd_sc_hd__inv_2
Xbuf_run run 0 0 vdd vdd run_t sky130_fd_sc_hd__buf_2
Xinv_run run 0 0 vdd vdd run_b sky130_fd_sc_hd__inv_2
Xbuf_wide wide 0 0 vdd vdd wide_t sky130_fd_sc_hd__buf_2
Xinv_wide wide 0 0 vdd vdd wide_b sky130_fd_sc_hd__inv_2
Xbuf_arm arm 0 0 vdd vdd arm_t sky130_fd_sc_hd__buf_2
Xinv_arm arm 0 0 vdd vdd arm_b sky130_fd_sc_hd__inv_2
Xbuf_xfr xfr 0 0 vdd vdd xfr_t sky130_fd_sc_hd__buf_2
Xinv_xfr xfr 0 0 vdd vdd xfr_b sky130_fd_sc_hd__inv_2
Xbuf_fine fine 0 0 vdd vdd fine_t sky130_fd_sc_hd__buf_2
Xinv_fine fine 0 0 vdd vdd fine_b sky130_fd_sc_hd__inv_2
Xcazb rst 0 0 vddc vddc cazb sky130_fd_sc_hd__inv_2

* the blocks of the forward path as the top level joins them, with its wire loads on the mirror gates;
* the run ends before XFR, so VFB stays at the preset
Xbias vdd 0 ib_int ib_err ib_vi ib_vco bias
Xvco vdd 0 vco_fb ib_vco ph1 ph1b ph2 ph2b vco
Xvi vdd 0 vref vcm ph1 ph1b ph2 ph2b ib_vi vb0f vb1f x vi
Xint vdd 0 vh vb0f vb1f rst_t rst_b wide_t wide_b arm_t arm_b run_t run_b ib_int ramp integrator
Xerr vdd 0 sense vl vh az_t az_b trk_t trk_b xfr_t xfr_b pre_t pre_b fine_t fine_b vpre ib_err vfb erramp
Cw_vb0f vb0f 0 20f
Cw_vb1f vb1f 0 20f
Cw_vfb vfb 0 10f
Cw_ph1 ph1 0 10f
Cw_ph2 ph2 0 10f
Cw_ph1b ph1b 0 10f
Cw_ph2b ph2b 0 10f

* column load
Xload ramp sense vddc 0 cazb vsig vbn column_load

.control
save v(sense) v(ramp) v(az_t) v(code0) v(ph1)
tran 0.5n $&tstop 0 0.5n
wrdata forward.txt v(sense) v(ramp) v(az_t) v(code0) v(ph1)
.endc
.end
