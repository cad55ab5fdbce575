// Loop core of the ramp's slope calibration at one corner, one update a ramp period. Each period the VCO curve
// gives f0 from VFB, the forward line gives the ramp's end, and the error amplifier moves VFB by its signed
// transfer gain times the end error less its residual, less the droop, clamped to its output swing.
// Parameters come from a text file (+params=FILE), one "name value" a line and the VCO curve as "f VFB HZ".

`timescale 1ns / 1ps

module loop_core;

    localparam real LOCK_WINDOW = 2.0e-3;  // |e_n| that counts as locked, V
    localparam int  MIN_HELD = 8;          // periods that must follow the lock inside the window
    localparam int  MAX_POINTS = 64;
    localparam int  MAX_PERIODS = 1000;

    // forward line, target and error amplifier
    real a, b, vl, g, e_res, d, v_lo, v_hi, vfb_start;
    int  periods;

    // VCO curve: VFB, ln f and the monotone slopes of ln f
    real curve_vfb [0:MAX_POINTS-1];
    real curve_ln_f [0:MAX_POINTS-1];
    real curve_slope [0:MAX_POINTS-1];
    int  points;

    real error_of [0:MAX_PERIODS-1];
    int  failures;

    // parameter file

    task automatic fail(input string message);
        $display("loop_core: %s", message);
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
        int    handle, count, line_number, index;
        string line, name, word1, word2, word3;
        int    words;
        bit    ok1, ok2;
        real   first, second;
        bit    seen [0:9];
        real   value [0:9];
        string names [0:9];

        names = '{"a", "b", "vl", "g", "e_res", "d", "v_lo", "v_hi", "vfb_start", "periods"};
        foreach (seen[i]) seen[i] = 0;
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
            words = $sscanf(line, "%s %s %s %s", name, word1, word2, word3);
            if (words <= 0 || name.substr(0, 0) == "#") continue;
            read_number(word1, ok1, first);
            read_number(word2, ok2, second);
            count = 0;
            if (words == 2 && ok1) count = 2;
            if (words == 3 && ok1 && ok2) count = 3;

            if (name == "f") begin
                if (count != 3 || !finite(first) || !finite(second) || second <= 0.0)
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

            if (count != 2 || !finite(first)) begin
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

        foreach (seen[i])
            if (!seen[i]) fail($sformatf("parameter %s is missing", names[i]));
        a = value[0];
        b = value[1];
        vl = value[2];
        g = value[3];
        e_res = value[4];
        d = value[5];
        v_lo = value[6];
        v_hi = value[7];
        vfb_start = value[8];
        periods = int'(value[9]);
        if (seen[9] && (real'(periods) != value[9] || periods < 1 || periods > MAX_PERIODS))
            fail($sformatf("periods must be a whole number from 1 to %0d", MAX_PERIODS));
        if (points < 2) fail("the VCO curve needs at least two points");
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
            curve_slope[i] = (step[i - 1] + step[i]) / 2.0;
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

    function automatic int segment(input real vfb);
        int i = 0;
        while (i < points - 2 && vfb > curve_vfb[i + 1]) i++;
        return i;
    endfunction

    // ln f and its slope d(ln f)/dVFB on the Hermite segment that holds vfb
    function automatic real ln_f_at(input real vfb, input bit want_slope);
        int  i = segment(vfb);
        real h = curve_vfb[i + 1] - curve_vfb[i];
        real t = (vfb - curve_vfb[i]) / h;
        real y0 = curve_ln_f[i], y1 = curve_ln_f[i + 1];
        real m0 = curve_slope[i] * h, m1 = curve_slope[i + 1] * h;
        if (want_slope)
            return ((6.0*t*t - 6.0*t) * y0 + (3.0*t*t - 4.0*t + 1.0) * m0
                    + (-6.0*t*t + 6.0*t) * y1 + (3.0*t*t - 2.0*t) * m1) / h;
        return (2.0*t*t*t - 3.0*t*t + 1.0) * y0 + (t*t*t - 2.0*t*t + t) * m0
             + (-2.0*t*t*t + 3.0*t*t) * y1 + (t*t*t - t*t) * m1;
    endfunction

    function automatic real F(input real vfb);
        return $exp(ln_f_at(vfb, 0));
    endfunction

    function automatic real K(input real vfb);
        return F(vfb) * ln_f_at(vfb, 1);
    endfunction

    function automatic real clamp(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // the loop

    real f_n, v_end, e_n, vfb_n, vfb_next;
    real e_settled, f_settled, vfb_settled, low, high, middle, loop_gain;
    bit  settled_inside;
    int  lock;
    string path;

    initial begin
        failures = 0;
        if (!$value$plusargs("params=%s", path)) begin
            fail("no parameter file given (+params=FILE)");
        end else begin
            read_parameters(path);
            if (failures == 0) prepare_curve();
        end
        if (failures == 0 && !(v_lo < v_hi)) fail("v_lo must lie below v_hi");
        if (failures == 0 && (v_lo < curve_vfb[0] || v_hi > curve_vfb[points - 1]))
            fail("the VCO curve must cover the VFB window");
        if (failures == 0 && b == 0.0) fail("b is zero: the forward line has no slope");
        if (failures != 0) $fatal(1, "loop_core: %0d error(s) in the parameters", failures);

        // periods
        vfb_n = vfb_start;
        for (int n = 0; n < periods; n++) begin
            f_n = F(clamp(vfb_n, curve_vfb[0], curve_vfb[points - 1]));
            v_end = a + b * f_n;
            e_n = v_end - vl;
            error_of[n] = e_n;
            $display("period %0d: vfb_v %.6f f0_mhz %.5f error_mv %.5f", n, vfb_n, f_n / 1.0e6, e_n * 1.0e3);
            vfb_next = clamp(vfb_n + g * (e_n - e_res) - d, v_lo, v_hi);
            vfb_n = vfb_next;
        end

        // settled point, where g (e - e_res) = d
        settled_inside = 0;
        loop_gain = 0.0;
        if (g != 0.0) begin
            e_settled = e_res + d / g;
            f_settled = (vl + e_settled - a) / b;
            $display("settled_error_mv = %.6f", e_settled * 1.0e3);
            if (f_settled > 0.0 && ($ln(f_settled) - ln_f_at(v_lo, 0)) * ($ln(f_settled) - ln_f_at(v_hi, 0)) <= 0.0) begin
                low = v_lo;
                high = v_hi;
                repeat (60) begin
                    middle = (low + high) / 2.0;
                    if (($ln(f_settled) - ln_f_at(low, 0)) * ($ln(f_settled) - ln_f_at(middle, 0)) <= 0.0)
                        high = middle;
                    else
                        low = middle;
                end
                vfb_settled = (low + high) / 2.0;
                settled_inside = 1;
                loop_gain = -g * b * K(vfb_settled);
                $display("settled_vfb_v = %.6f", vfb_settled);
                $display("settled_f0_mhz = %.6f", f_settled / 1.0e6);
                $display("vco_gain_mhz_per_v = %.6f", K(vfb_settled) / 1.0e6);
                $display("loop_gain = %.6f", loop_gain);
            end else
                $display("loop_core: the settled point lies outside the VFB window");
        end else
            $display("loop_core: g is zero, so the loop has no settled point");

        // lock: the first period from which every later error stays inside the window
        lock = periods;
        while (lock > 0 && error_of[lock - 1] <= LOCK_WINDOW && error_of[lock - 1] >= -LOCK_WINDOW)
            lock = lock - 1;
        if (vfb_start < v_lo || vfb_start > v_hi) begin
            $display("loop_core: the start VFB %.4f V lies outside the window %.4f to %.4f V", vfb_start, v_lo, v_hi);
            lock = -1;
        end else if (periods - lock < MIN_HELD || !settled_inside)
            lock = -1;

        if (lock < 0) begin
            $display("lock_periods = never");
            $fatal(1, "loop_core: the loop does not lock");
        end
        $display("lock_periods = %0d", lock);
        $finish;
    end

endmodule
