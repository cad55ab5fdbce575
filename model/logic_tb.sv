// Self-checking testbench of the sequencer around the loop model and the 64-column ADC check

`timescale 1ns / 1ps

module logic_tb;

    import seq_expected::*;

    localparam real LOCK_WINDOW = 2.0e-3;   // V
    localparam int  LOCK_LIMIT = 12;        // periods
    localparam int  SWEEP_FIRST = 12;
    localparam int  SWEEP_PERIODS = 128;
    localparam int  MAX_CODE_ERROR = 1;
    localparam int  MAX_RAMPS = 4096;
    localparam int  MIN_FINE = 8;           // ramps in fine before the lock is judged

    logic clk = 0;
    logic rst_n = 0;
    logic pre, rst, az, trk, run, xfr, wide, arm, fine, code0, ready;

    real sense, vfb, f0, end_error, code0_level;
    int  samples;

    int  ramps, worst_error, unreadable, covered_low, covered_high, missing_codes, first_missing, unhit_ideal;
    bit  sweep_done;

    always #4 clk = ~clk;

    seq dut (.*);

    gabramp_model model (
        .clk, .pre, .rst, .az, .trk, .run, .xfr, .fine, .code0,
        .sense, .vfb, .f0, .end_error, .code0_level, .samples
    );

    column_adc #(
        .SWEEP_FIRST(SWEEP_FIRST),
        .SWEEP_PERIODS(SWEEP_PERIODS)
    ) columns (
        .clk, .code0, .sense, .code0_level,
        .ramps, .worst_error, .unreadable, .sweep_done, .covered_low, .covered_high, .missing_codes, .first_missing,
        .unhit_ideal
    );

    int failures = 0;

    task automatic fail(input string message);
        $display("FAIL %s", message);
        failures++;
    endtask

    // cycles since reset release
    int  cycle = 0;
    bit  released = 0;

    always @(posedge clk)
        if (released) cycle <= cycle + 1;

    // levels, non-overlap and WIDE inside reset, read mid-cycle
    localparam int PAIRS = 7;
    int first [PAIRS];
    int second [PAIRS];

    initial begin
        first = '{RST, RUN, AZ, TRK, PRE, PRE, RST};
        second = '{RUN, XFR, XFR, XFR, XFR, RUN, ARM};
    end

    outputs_t now, previous, expected;
    outputs_t mismatch_previous = '0;
    bit wide_outside_previous = 0;

    always @(negedge clk) if (released) begin
        now = {fine, arm, wide, pre, rst, az, trk, run, xfr, code0, ready};
        expected = levels(cycle);

        for (int i = 0; i < OUTPUTS; i++) begin
            if (now[i] !== expected[i] && !mismatch_previous[i])
                fail($sformatf("%s is %b at %s, expected %b", name_of(i), now[i], where(cycle), expected[i]));
            mismatch_previous[i] = now[i] !== expected[i];
        end

        for (int p = 0; p < PAIRS; p++) begin
            if (now[first[p]] === 1'b1 && now[second[p]] === 1'b1) begin
                if (cycle == 0 || !(previous[first[p]] === 1'b1 && previous[second[p]] === 1'b1))
                    fail($sformatf("%s and %s overlap at %s", name_of(first[p]), name_of(second[p]), where(cycle)));
            end else if (cycle > 0 && ((now[first[p]] === 1'b1 && previous[second[p]] === 1'b1)
                                       || (previous[first[p]] === 1'b1 && now[second[p]] === 1'b1)))
                fail($sformatf("no gap between %s and %s at %s", name_of(first[p]), name_of(second[p]), where(cycle)));
        end

        // RST is high through power-up and reset, so WIDE must lie inside it
        if (now[WIDE] !== 1'b0 && now[RST] !== 1'b1 && !wide_outside_previous)
            fail($sformatf("wide is %b outside reset and power-up at %s", now[WIDE], where(cycle)));
        wide_outside_previous = now[WIDE] !== 1'b0 && now[RST] !== 1'b1;
        previous = now;
    end

    // end error of each ramp, from the model, and whether it ran in fine
    real error_of [MAX_RAMPS];
    bit  fine_of [MAX_RAMPS];
    int  worst_of [MAX_RAMPS];
    int  last_samples = 0;

    always @(negedge clk) if (samples != last_samples) begin
        if (samples != last_samples + 1 || samples > MAX_RAMPS)
            fail($sformatf("the model's sample count jumped from %0d to %0d at %s", last_samples, samples,
                           where(cycle)));
        else begin
            error_of[samples - 1] = end_error;
            fine_of[samples - 1] = fine === 1'b1;
        end
        last_samples = samples;
    end

    // worst code error of each ramp, from the columns
    always @(ramps) if (ramps > 0 && ramps <= MAX_RAMPS)
        worst_of[ramps - 1] = worst_error;

    task automatic judge(input int periods);
        int lock, acquisition;

        if (samples != periods)
            fail($sformatf("the model sampled %0d ramp ends in %0d periods", samples, periods));
        if (ramps != periods)
            fail($sformatf("the columns converted %0d ramps in %0d periods", ramps, periods));
        if (samples != periods || ramps != periods) return;
        if (unreadable != 0)
            fail($sformatf("%0d ramps gave the columns a SENSE or code-0 level that is no finite number", unreadable));

        for (int n = 0; n < periods; n++)
            if (fine_of[n])
                $display("ramp %0d: end_error_mv %.4f worst_code_error %0d fine", n, error_of[n] * 1.0e3, worst_of[n]);
            else
                $display("ramp %0d: end_error_mv %.4f worst_code_error %0d", n, error_of[n] * 1.0e3, worst_of[n]);

        // ramps before fine rose, and enough after it to judge the lock through its edge
        acquisition = 0;
        while (acquisition < periods && !fine_of[acquisition]) acquisition++;
        if (acquisition == periods)
            fail($sformatf("fine did not rise in the %0d ramps run, so the lock through its edge is not judged",
                           periods));
        else if (periods - acquisition < MIN_FINE)
            fail($sformatf("the run ends %0d ramps after fine rose, fewer than the %0d that judge the lock",
                           periods - acquisition, MIN_FINE));
        else
            $display("fine from ramp %0d", acquisition);

        // lock: the first ramp from which every end error stays inside the window, through the fine edge
        lock = periods;
        while (lock > 0 && error_of[lock - 1] <= LOCK_WINDOW && error_of[lock - 1] >= -LOCK_WINDOW)
            lock--;
        if (lock == periods)
            fail($sformatf("no lock: the last end error is %.4f mV", error_of[periods - 1] * 1.0e3));
        else if (lock > LOCK_LIMIT)
            fail($sformatf("lock after %0d periods, more than %0d", lock, LOCK_LIMIT));
        else
            $display("lock after %0d periods, held for %0d", lock, periods - lock);

        // Codes once settled, from the ramp after the lock ramp: the lock ramp itself may end up to 2 mV off VL,
        // which is 2.6 LSB at the top codes.
        for (int n = lock + 1; n < periods; n++)
            if (worst_of[n] > MAX_CODE_ERROR)
                fail($sformatf("ramp %0d after lock: worst code error %0d, more than %0d", n, worst_of[n],
                               MAX_CODE_ERROR));

        // missing codes over the sweep
        if (!sweep_done)
            fail("the input sweep of the columns did not finish");
        else begin
            if (SWEEP_FIRST < lock)
                fail($sformatf("the input sweep started at ramp %0d, before lock", SWEEP_FIRST));
            if (SWEEP_FIRST < acquisition)
                fail($sformatf("the input sweep started at ramp %0d, before fine rose", SWEEP_FIRST));
            if (unhit_ideal != 0)
                fail($sformatf("the sweep left %0d codes of the ideal transfer unhit, so it is too coarse",
                               unhit_ideal));
            if (covered_low != 1 || covered_high != 1023)
                fail($sformatf("the sweep reached codes %0d to %0d of the ideal transfer, not 1 to 1023",
                               covered_low, covered_high));
            if (missing_codes != 0)
                fail($sformatf("%0d missing codes in codes %0d to %0d, the first %0d", missing_codes, covered_low,
                               covered_high, first_missing));
            else
                $display("no missing code in codes %0d to %0d", covered_low, covered_high);
        end
    endtask

    int periods;

    initial begin
        // A run too short for the sweep still runs every other check, and fails on the sweep.
        if (!$value$plusargs("periods=%d", periods)) periods = SWEEP_FIRST + SWEEP_PERIODS + 1;
        if (periods < 1 || periods > MAX_RAMPS)
            $fatal(1, "logic_tb: +periods=%0d is not a count of periods from 1 to %0d", periods, MAX_RAMPS);

        // release between edges, a few cycles into the clock
        #30 rst_n = 1;
        released = 1;

        // end of the last ramp and its transfer
        wait (cycle == POWERUP + periods * PERIOD);
        @(negedge clk);
        judge(periods);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
