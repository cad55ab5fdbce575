// The loop model under the sequencer from power-up: one line a ramp period, the settled points, and the lock.
// +model=FILE names the parameters, +periods=N the ramp periods to run, +trajectory=FILE a CSV of the periods,
// +f0_start_pct=P the start (see gabramp_model).

`timescale 1ns / 1ps

module model_tb;

    localparam real LOCK_WINDOW = 2.0e-3;  // |V_end - VL| that counts as locked, V
    localparam int  MIN_HELD = 8;          // periods that must follow the lock inside the window
    localparam int  MIN_FINE = 8;          // ramps that must run in fine before the lock is judged
    localparam int  MAX_PERIODS = 1000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pre, rst, az, trk, run, xfr, wide, arm, fine, code0, ready;
    real  sense, vfb, f0, end_error, code0_level;
    int   samples;

    seq u_seq (.clk, .rst_n, .pre, .rst, .az, .trk, .run, .xfr, .wide, .arm, .fine, .code0, .ready);
    gabramp_model u_model (.clk, .pre, .rst, .az, .trk, .run, .xfr, .fine, .code0,
                           .sense, .vfb, .f0, .end_error, .code0_level, .samples);

    always #4 clk = ~clk;

    int    periods, handle, lock, acquisition;
    string path;
    real   error_of [0:MAX_PERIODS-1];
    bit    fine_of [0:MAX_PERIODS-1];
    real   vfb_at_sample, f0_at_sample;

    initial begin
        if (!$value$plusargs("periods=%d", periods)) periods = 30;
        if (periods < 1 || periods > MAX_PERIODS) $fatal(1, "model_tb: periods must lie from 1 to %0d", MAX_PERIODS);
        handle = 0;
        if ($value$plusargs("trajectory=%s", path)) begin
            handle = $fopen(path, "w");
            if (handle == 0) $fatal(1, "model_tb: cannot write %s", path);
            $fdisplay(handle, "period,vfb_v,f0_mhz,end_error_mv");
        end

        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        // one line a ramp, at the sample; VFB and f0 are those the ramp ran at
        for (int n = 0; n < periods; n++) begin
            // the transfer comes some cycles after the sample, so VFB and f0 are still the ramp's
            wait (samples == n + 1);
            @(negedge clk);
            vfb_at_sample = vfb;
            f0_at_sample = f0;
            error_of[n] = end_error;
            fine_of[n] = fine === 1'b1;
            $display("period %0d: vfb_v %.6f f0_mhz %.5f error_mv %.5f", n, vfb_at_sample, f0_at_sample / 1.0e6,
                     end_error * 1.0e3);
            if (handle != 0)
                $fdisplay(handle, "%0d,%.6f,%.6f,%.6f", n, vfb_at_sample, f0_at_sample / 1.0e6, end_error * 1.0e3);
        end
        if (handle != 0) $fclose(handle);

        // settled points
        if (u_model.g == 0.0) begin
            $display("model_tb: g is zero, so the loop has no settled point");
        end else begin
            $display("settled_error_mv = %.6f", u_model.e_settled * 1.0e3);
            if (u_model.settled_inside) begin
                $display("settled_vfb_v = %.6f", u_model.vfb_settled);
                $display("settled_f0_mhz = %.6f", u_model.f_settled / 1.0e6);
                $display("vco_gain_mhz_per_v = %.6f", u_model.K(u_model.vfb_settled) / 1.0e6);
                $display("loop_gain = %.6f", u_model.loop_gain);
            end else
                $display("model_tb: the settled point lies outside the VFB window");
        end
        if (u_model.g_fine == 0.0) begin
            $display("model_tb: g_fine is zero, so the loop has no settled point in fine");
        end else begin
            $display("settled_error_track_mv = %.6f", u_model.e_settled_track * 1.0e3);
            if (u_model.settled_inside_track) begin
                $display("settled_vfb_track_v = %.6f", u_model.vfb_settled_track);
                $display("settled_f0_track_mhz = %.6f", u_model.f_settled_track / 1.0e6);
                $display("vco_gain_track_mhz_per_v = %.6f", u_model.K(u_model.vfb_settled_track) / 1.0e6);
                $display("loop_gain_track = %.6f", u_model.loop_gain_track);
            end else
                $display("model_tb: the settled point in fine lies outside the VFB window");
        end
        $display("start_vfb_v = %.6f", u_model.vpre);

        // ramps run before fine rose; a run that never reaches fine, or stops too soon after it, is not judged
        acquisition = 0;
        while (acquisition < periods && !fine_of[acquisition]) acquisition = acquisition + 1;
        for (int n = acquisition; n < periods; n++)
            if (!fine_of[n]) $fatal(1, "model_tb: fine fell before ramp %0d without a reset", n);
        if (periods - acquisition < MIN_FINE)
            $fatal(1, "model_tb: the run ends %0d ramps after fine rose, and the lock needs %0d there to be judged",
                   periods - acquisition, MIN_FINE);
        $display("acquisition_periods = %0d", acquisition);

        // lock: the first period from which every later end stays inside the window, through the fine edge
        lock = periods;
        while (lock > 0 && error_of[lock - 1] <= LOCK_WINDOW && error_of[lock - 1] >= -LOCK_WINDOW)
            lock = lock - 1;
        if (u_model.vpre < u_model.v_lo || u_model.vpre > u_model.v_hi) begin
            $display("model_tb: the start VFB %.4f V lies outside the window %.4f to %.4f V", u_model.vpre,
                     u_model.v_lo, u_model.v_hi);
            lock = -1;
        end else if (periods - lock < MIN_HELD || !u_model.settled_inside || !u_model.settled_inside_track)
            lock = -1;

        if (lock < 0) begin
            $display("lock_periods = never");
            $fatal(1, "model_tb: the loop does not lock");
        end
        $display("lock_periods = %0d", lock);
        $finish;
    end

endmodule
