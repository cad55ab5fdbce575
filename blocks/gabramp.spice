* gabramp top level
.subckt gabramp VDD VSS VH VL VCM VREF VPRE PRE RST AZ TRK RUN XFR WIDE ARM FINE RAMP SENSE VFB

* control line buffers, true and complement
Xbuf_pre PRE VSS VSS VDD VDD pre_t sky130_fd_sc_hd__buf_2
Xinv_pre PRE VSS VSS VDD VDD pre_b sky130_fd_sc_hd__inv_2
Xbuf_rst RST VSS VSS VDD VDD rst_t sky130_fd_sc_hd__buf_2
Xinv_rst RST VSS VSS VDD VDD rst_b sky130_fd_sc_hd__inv_2
Xbuf_az AZ VSS VSS VDD VDD az_t sky130_fd_sc_hd__buf_2
Xinv_az AZ VSS VSS VDD VDD az_b sky130_fd_sc_hd__inv_2
Xbuf_trk TRK VSS VSS VDD VDD trk_t sky130_fd_sc_hd__buf_2
Xinv_trk TRK VSS VSS VDD VDD trk_b sky130_fd_sc_hd__inv_2
Xbuf_run RUN VSS VSS VDD VDD run_t sky130_fd_sc_hd__buf_2
Xinv_run RUN VSS VSS VDD VDD run_b sky130_fd_sc_hd__inv_2
Xbuf_xfr XFR VSS VSS VDD VDD xfr_t sky130_fd_sc_hd__buf_2
Xinv_xfr XFR VSS VSS VDD VDD xfr_b sky130_fd_sc_hd__inv_2
Xbuf_wide WIDE VSS VSS VDD VDD wide_t sky130_fd_sc_hd__buf_2
Xinv_wide WIDE VSS VSS VDD VDD wide_b sky130_fd_sc_hd__inv_2
Xbuf_arm ARM VSS VSS VDD VDD arm_t sky130_fd_sc_hd__buf_2
Xinv_arm ARM VSS VSS VDD VDD arm_b sky130_fd_sc_hd__inv_2
Xbuf_fine FINE VSS VSS VDD VDD fine_t sky130_fd_sc_hd__buf_2
Xinv_fine FINE VSS VSS VDD VDD fine_b sky130_fd_sc_hd__inv_2

* blocks
Xbias VDD VSS ib_int ib_err ib_vi ib_vco bias
Xvco VDD VSS VFB ib_vco ph1 ph1b ph2 ph2b vco
Xvi VDD VSS VREF VCM ph1 ph1b ph2 ph2b ib_vi vb0f vb1f x vi
Xint VDD VSS VH vb0f vb1f rst_t rst_b wide_t wide_b arm_t arm_b run_t run_b ib_int RAMP integrator
* VR is VH: the VREF pin carries C01's charge pulses
Xerr VDD VSS SENSE VL VH az_t az_b trk_t trk_b xfr_t xfr_b pre_t pre_b fine_t fine_b VPRE ib_err VFB erramp

* wire loads
Cw_vb0f vb0f VSS 20f
Cw_vb1f vb1f VSS 20f
Cw_vfb VFB VSS 10f
Cw_ph1 ph1 VSS 10f
Cw_ph2 ph2 VSS 10f
Cw_ph1b ph1b VSS 10f
Cw_ph2b ph2b VSS 10f
Cw_az az_t VSS 5f
Cw_trk trk_t VSS 5f
Cw_run run_t VSS 10f
Cw_rst rst_t VSS 10f
Cw_wide wide_t VSS 5f
Cw_arm arm_t VSS 10f
Cw_fine fine_t VSS 5f
.ends gabramp
