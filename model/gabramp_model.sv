// Real-number model of gabramp's slope loop at one corner, stepped by the sequencer's own control lines.
// The VCO curve gives f0 from VFB, the forward line gives the far end of the ramp from f0, and at each transfer
// the error amplifier moves VFB by its signed gain times the sampled end error less its residual, scaled by the
// share of the step that an XFR pulse of that many cycles moves, less the droop, and clamped to its swing.
// Once FINE joins C4x the transfer takes the fine state's gain, residual, droop and shares, and VFB steps by
// fine_dvfb on FINE's rising edge. Every figure comes from a parameter file (+model=FILE) that a bench writes
// from its own block runs.

`timescale 1ns / 1ps

module gabramp_model (
    input  logic clk,
    input  logic pre,
    input  logic rst,
    input  logic az,
    input  logic trk,
    input  logic run,
    input  logic xfr,
    input  logic fine,
    input  logic code0,
    output real  sense,
    output real  vfb,
    output real  f0,
    output real  end_error,
    output real  code0_level,
    output int   samples
);

    localparam real CLOCK = 8.0e-9;
    localparam int  N_CODES = 1024;
    localparam int  MAX_POINTS = 64;
    localparam int  MAX_SHARES = 256;
    localparam int  VERSION = 2;
    localparam int  ACQUIRE = 0, TRACK = 1;

    // forward line V_end = a + b f and code-0 level code0_a + code0_b f, VH at rest and VL
    real a, b, code0_a, code0_b, vh, vl;
    // error amplifier: signed transfer gain, residual referred to V_end, droop of VFB a period, output swing
    real g, e_res, d, v_lo, v_hi;
    // the same with C4x joined, and the step of VFB when it joins
    real g_fine, e_res_fine, d_fine, fine_dvfb;
    // preset
    real vpre;

    // VCO curve: VFB, ln f and the monotone slopes of ln f
    real curve_vfb [0:MAX_POINTS-1];
    real curve_ln_f [0:MAX_POINTS-1];
    real curve_slope [0:MAX_POINTS-1];
    int  points;

    // share of the whole transfer that a pulse of n cycles moves, in acquisition (x lines) and in fine (xf lines)
    real share_of [0:1][0:MAX_SHARES];
    int  share_cycles [0:1];

    int failures;

    // parameter file

    task automatic fail(input string message);
        $display("gabramp_model: %s", message);
        failures = failures + 1;
    endtask

    function automatic bit finite(input real value);
        return value == value && value < 1.0e300 && value > -1.0e300;
    endfunction

    // a whole word that reads as a finite number
    task automatic read_number(input string word, output bit ok, output real value);
        string rest;
        value = 0.0;
        ok = $sscanf(word, "%f%s", value, rest) == 1 && finite(value);
    endtask

    task automatic read_parameters(input string path);
        localparam int NAMES = 17;
        int    handle, line_number, index, words, state;
        string line, name, word1, word2, word3;
        bit    ok1, ok2;
        real   first, second;
        bit    seen [0:NAMES-1];
        real   value [0:NAMES-1];
        string names [0:NAMES-1];
        bit    share_seen [0:1][0:MAX_SHARES];
        string share_key [0:1];

        names = '{"a", "b", "code0_a", "code0_b", "vh", "vl", "g", "e_res", "d", "v_lo", "v_hi", "vpre", "version",
                  "g_fine", "e_res_fine", "d_fine", "fine_dvfb"};
        share_key = '{"x", "xf"};
        foreach (seen[i]) seen[i] = 0;
        for (int s = 0; s < 2; s++) begin
            for (int n = 0; n <= MAX_SHARES; n++) share_seen[s][n] = 0;
            share_cycles[s] = 0;
        end
        points = 0;
        line_number = 0;

        handle = $fopen(path, "r");
        if (handle == 0) begin
            fail($sformatf("cannot open the parameter file %s", path));
            return;
        end

        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            line_number = line_number + 1;
            word1 = "";
            word2 = "";
            words = $sscanf(line, "%s %s %s %s", name, word1, word2, word3);
            if (words <= 0 || name.substr(0, 0) == "#") continue;
            read_number(word1, ok1, first);
            read_number(word2, ok2, second);

            // VCO curve point: f VFB HZ
            if (name == "f") begin
                if (words != 3 || !ok1 || !ok2 || second <= 0.0)
                    fail($sformatf("line %0d: a curve point needs VFB and a positive frequency", line_number));
                else if (points == MAX_POINTS)
                    fail($sformatf("line %0d: more than %0d curve points", line_number, MAX_POINTS));
                else begin
                    curve_vfb[points] = first;
                    curve_ln_f[points] = $ln(second);
                    points = points + 1;
                end
                continue;
            end

            // transfer share: x CYCLES SHARE in acquisition, xf CYCLES SHARE in fine
            state = name == "x" ? ACQUIRE : (name == "xf" ? TRACK : -1);
            if (state >= 0) begin
                if (words != 3 || !ok1 || !ok2 || first != $floor(first) || first < 1.0 || first > MAX_SHARES)
                    fail($sformatf("line %0d: a transfer share needs a cycle count from 1 to %0d and a number",
                                   line_number, MAX_SHARES));
                else if (share_seen[state][int'(first)])
                    fail($sformatf("line %0d: the %s share after %0d cycles is given twice", line_number, name,
                                   int'(first)));
                else begin
                    share_seen[state][int'(first)] = 1;
                    share_of[state][int'(first)] = second;
                    if (int'(first) > share_cycles[state]) share_cycles[state] = int'(first);
                end
                continue;
            end

            if (words != 2 || !ok1) begin
                fail($sformatf("line %0d: '%s' needs one number and nothing after it", line_number, name));
                continue;
            end
            index = -1;
            foreach (names[i])
                if (name == names[i]) index = i;
            if (index < 0) begin
                fail($sformatf("line %0d: unknown parameter '%s'", line_number, name));
                continue;
            end
            if (seen[index]) fail($sformatf("%s is given twice", name));
            seen[index] = 1;
            value[index] = first;
        end
        $fclose(handle);

        // a file of another version is refused whole, without the list of names it lacks
        if (seen[12] && value[12] != VERSION) begin
            fail($sformatf("the parameter file is of version %0g, not %0d", value[12], VERSION));
            return;
        end
        foreach (seen[i])
            if (!seen[i]) fail($sformatf("parameter %s is missing", names[i]));
        a = value[0];
        b = value[1];
        code0_a = value[2];
        code0_b = value[3];
        vh = value[4];
        vl = value[5];
        g = value[6];
        e_res = value[7];
        d = value[8];
        v_lo = value[9];
        v_hi = value[10];
        vpre = value[11];
        g_fine = value[13];
        e_res_fine = value[14];
        d_fine = value[15];
        fine_dvfb = value[16];
        if (points < 2) fail("the VCO curve needs at least two points");
        for (int s = 0; s < 2; s++) begin
            if (share_cycles[s] == 0) fail($sformatf("the transfer shares (%s lines) are missing", share_key[s]));
            for (int n = 1; n <= share_cycles[s]; n++)
                if (!share_seen[s][n]) fail($sformatf("the %s share after %0d cycles is missing", share_key[s], n));
            if (share_cycles[s] > 0 && share_of[s][share_cycles[s]] != 1.0)
                fail($sformatf("the %s share of the longest transfer must be 1", share_key[s]));
        end
    endtask

    // VCO curve: monotone cubic (Fritsch and Carlson) in ln f

    task automatic prepare_curve();
        real step [0:MAX_POINTS-2];
        real alpha, beta, tau;
        for (int i = 0; i < points - 1; i++) begin
            if (curve_vfb[i + 1] <= curve_vfb[i]) begin
                fail("the VCO curve's VFB points must rise");
                return;
            end
            step[i] = (curve_ln_f[i + 1] - curve_ln_f[i]) / (curve_vfb[i + 1] - curve_vfb[i]);
            if (step[i] == 0.0 || (i > 0 && (step[i] > 0.0) != (step[0] > 0.0))) begin
                fail("the VCO curve is not strictly monotone");
                return;
            end
        end
        curve_slope[0] = step[0];
        curve_slope[points - 1] = step[points - 2];
        for (int i = 1; i < points - 1; i++)
            curve_slope[i] = (step[i - 1] > 0.0) == (step[i] > 0.0) ? (step[i - 1] + step[i]) / 2.0 : 0.0;
        for (int i = 0; i < points - 1; i++) begin
            alpha = curve_slope[i] / step[i];
            beta = curve_slope[i + 1] / step[i];
            if (alpha * alpha + beta * beta > 9.0) begin
                tau = 3.0 / $sqrt(alpha * alpha + beta * beta);
                curve_slope[i] = tau * alpha * step[i];
                curve_slope[i + 1] = tau * beta * step[i];
            end
        end
    endtask

    function automatic int segment(input real v);
        int i = 0;
        while (i < points - 2 && v > curve_vfb[i + 1]) i++;
        return i;
    endfunction

    // ln f and its slope d(ln f)/dVFB on the Hermite segment that holds v
    function automatic real ln_f_at(input real v, input bit want_slope);
        int  i = segment(v);
        real h = curve_vfb[i + 1] - curve_vfb[i];
        real t = (v - curve_vfb[i]) / h;
        real y0 = curve_ln_f[i], y1 = curve_ln_f[i + 1];
        real m0 = curve_slope[i] * h, m1 = curve_slope[i + 1] * h;
        if (want_slope)
            return ((6.0*t*t - 6.0*t) * y0 + (3.0*t*t - 4.0*t + 1.0) * m0
                    + (-6.0*t*t + 6.0*t) * y1 + (3.0*t*t - 2.0*t) * m1) / h;
        return (2.0*t*t*t - 3.0*t*t + 1.0) * y0 + (t*t*t - 2.0*t*t + t) * m0
             + (-2.0*t*t*t + 3.0*t*t) * y1 + (t*t*t - t*t) * m1;
    endfunction

    function automatic real clamp(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // f0 = F(VFB), read inside the curve's span only
    function automatic real F(input real v);
        return $exp(ln_f_at(clamp(v, curve_vfb[0], curve_vfb[points - 1]), 0));
    endfunction

    function automatic real K(input real v);
        return F(v) * ln_f_at(clamp(v, curve_vfb[0], curve_vfb[points - 1]), 1);
    endfunction

    // VFB where F(VFB) = f, by bisection on the curve; found is 0 when f lies outside F over [low, high]
    task automatic F_inverse(input real f, input real low, input real high, output bit found, output real v);
        real middle;
        v = 0.0;
        found = 0;
        if (f <= 0.0 || ($ln(f) - ln_f_at(low, 0)) * ($ln(f) - ln_f_at(high, 0)) > 0.0) return;
        repeat (60) begin
            middle = (low + high) / 2.0;
            if (($ln(f) - ln_f_at(low, 0)) * ($ln(f) - ln_f_at(middle, 0)) <= 0.0)
                high = middle;
            else
                low = middle;
        end
        v = (low + high) / 2.0;
        found = 1;
    endtask

    function automatic real share(input int state, input int cycles);
        if (cycles <= 0) return 0.0;
        if (cycles >= share_cycles[state]) return 1.0;
        return share_of[state][cycles];
    endfunction

    // settled point of each state, where g (e - e_res) = d

    real e_settled, f_settled, vfb_settled, loop_gain;
    bit  settled_inside;
    real e_settled_track, f_settled_track, vfb_settled_track, loop_gain_track;
    bit  settled_inside_track;

    task automatic settle(input real gain, input real residual, input real droop, output real e_point,
                          output real f_point, output real vfb_point, output bit in_window, output real gain_point);
        in_window = 0;
        gain_point = 0.0;
        e_point = 0.0;
        f_point = 0.0;
        vfb_point = 0.0;
        if (gain == 0.0) return;
        e_point = residual + droop / gain;
        f_point = (vl + e_point - a) / b;
        F_inverse(f_point, v_lo, v_hi, in_window, vfb_point);
        if (in_window) gain_point = -gain * b * K(vfb_point);
    endtask

    // set-up

    string path;
    real   start_pct, start_mv;
    bit    found;

    initial begin
        failures = 0;
        if (!$value$plusargs("model=%s", path)) begin
            fail("no parameter file given (+model=FILE)");
        end else begin
            read_parameters(path);
            if (failures == 0) prepare_curve();
        end
        if (failures == 0 && !(v_lo < v_hi)) fail("v_lo must lie below v_hi");
        if (failures == 0 && (v_lo < curve_vfb[0] || v_hi > curve_vfb[points - 1]))
            fail("the VCO curve must cover the VFB window");
        if (failures == 0 && b == 0.0) fail("b is zero: the forward line has no slope");
        if (failures != 0) $fatal(1, "gabramp_model: %0d error(s) in the parameters", failures);

        settle(g, e_res, d, e_settled, f_settled, vfb_settled, settled_inside, loop_gain);
        settle(g_fine, e_res_fine, d_fine, e_settled_track, f_settled_track, vfb_settled_track, settled_inside_track,
               loop_gain_track);
        // +f0_start_pct=P presets VFB where f0 is P % off the settled f0, wherever that lies
        if ($value$plusargs("f0_start_pct=%f", start_pct)) begin
            if (!settled_inside) $fatal(1, "gabramp_model: no settled point inside the VFB window to start from");
            F_inverse((1.0 + start_pct / 100.0) * f_settled, curve_vfb[0], curve_vfb[points - 1], found, vpre);
            if (!found)
                $fatal(1, "gabramp_model: f0 %0.1f %% off the settled point is outside the VCO curve", start_pct);
        end
        // +end_start_mv=E presets VFB where the first ramp ends E mV from VL
        if ($value$plusargs("end_start_mv=%f", start_mv)) begin
            F_inverse((vl + start_mv * 1.0e-3 - a) / b, curve_vfb[0], curve_vfb[points - 1], found, vpre);
            if (!found)
                $fatal(1, "gabramp_model: no VFB on the VCO curve ends the ramp %0.2f mV from VL", start_mv);
        end
    end

    // the loop, one clock at a time
    //
    // The sequencer's lines change on the rising edge, and this block reads them on the same edge before they
    // change, so what it reads is the state of the cycle that has just ended. Its outputs change with
    // nonblocking assignments: a reader on the next edge, such as a column comparator, sees the level that the
    // ramp had at this edge together with the control lines of the cycle after it.

    real level, level0, slope, vfb_now, vfb_before, error_sampled;
    int  cycles_run, cycle_code0, xfr_cycles;
    bit  run_was, xfr_was, az_was, fine_was, code0_seen, xfr_fine;

    initial begin
        sense = 0.0;
        vfb = 0.0;
        f0 = 0.0;
        end_error = 0.0;
        code0_level = 0.0;
        samples = 0;
        level = 0.0;
        level0 = 0.0;
        vfb_now = 0.0;
        run_was = 0;
        xfr_was = 0;
        az_was = 0;
        fine_was = 0;
        xfr_fine = 0;
        code0_seen = 0;
        xfr_cycles = 0;
        cycles_run = 0;
        error_sampled = 0.0;
    end

    always @(posedge clk) begin
        // VFB: the preset, the step where C4x joins, then one step for each transfer pulse, by the share its
        // length moves in the state the pulse began in
        if (pre) vfb_now = vpre;
        if (fine && !fine_was) vfb_now = clamp(vfb_now + fine_dvfb, v_lo, v_hi);
        if (xfr && !xfr_was) begin
            vfb_before = vfb_now;
            xfr_fine = fine;
        end
        if (xfr) xfr_cycles = xfr_cycles + 1;
        if (xfr_was && !xfr) begin
            if (xfr_fine)
                vfb_now = clamp(vfb_before + g_fine * share(TRACK, xfr_cycles) * (error_sampled - e_res_fine) - d_fine,
                                v_lo, v_hi);
            else
                vfb_now = clamp(vfb_before + g * share(ACQUIRE, xfr_cycles) * (error_sampled - e_res) - d, v_lo, v_hi);
            xfr_cycles = 0;
        end

        // far end: at VH in reset and hold, down the forward line while the current runs, held after
        if (run && !run_was) begin
            level0 = code0_a + code0_b * F(vfb_now);
            slope = (level0 - (a + b * F(vfb_now))) / (N_CODES * CLOCK);
            code0_level <= level0;
            cycles_run = 0;
            code0_seen = 0;
        end
        if (rst) level = vh;
        if (run) begin
            cycles_run = cycles_run + 1;
            if (code0 && !code0_seen) begin
                code0_seen = 1;
                cycle_code0 = cycles_run - 1;
            end
            if (code0_seen)
                level = level0 - slope * (cycles_run - cycle_code0) * CLOCK;
            else
                level = vh - (vh - level0) * cycles_run / seq_pkg::N_PRE;
        end

        // the end is the level at the edge where AZ opened
        if (az_was && !az && run_was && code0_seen) begin
            error_sampled = level - vl;
            end_error <= error_sampled;
            samples <= samples + 1;
        end

        sense <= level;
        vfb <= vfb_now;
        f0 <= F(vfb_now);
        run_was = run;
        xfr_was = xfr;
        az_was = az;
        fine_was = fine;
    end

endmodule
