// Column-parallel single-slope ADC on the ramp's far end
//
// Each column's code is the first count of a 10-bit counter, started at code 0, at which SENSE lies below
// the column's input plus its comparator offset. After every ramp the codes are compared with the ideal
// transfer (from the same code-0 level down 0.8 V / 1024 a code) and the worst difference is kept. During the
// sweep the inputs step across the span, and a code of the covered range that no column hit is missing.

`timescale 1ns / 1ps

module column_adc #(
    parameter int  COLUMNS = 64,
    parameter int  WIDTH = 1040,           // codes spanned by the inputs, a few beyond the span
    parameter int  SWEEP_FIRST = 12,
    parameter int  SWEEP_PERIODS = 128,
    parameter int  SEED = 1244,
    parameter int  OFFSET_SIGMA_UV = 2000,
    parameter real TOP = 1.3               // V, the nominal level of code 0
) (
    input  logic clk,
    input  logic code0,
    input  real  sense,
    input  real  code0_level,

    // updated after the last count of every ramp
    output int   ramps,
    output int   worst_error,
    output int   unreadable,             // ramps with a SENSE or code-0 level that is no finite number

    // set once, after the last ramp of the sweep
    output bit   sweep_done,
    output int   covered_low,
    output int   covered_high,
    output int   missing_codes,
    output int   first_missing,
    output int   unhit_ideal
);

    localparam int  CODES = 1024;
    localparam real LSB = 0.8 / CODES;
    localparam real CHUNK = real'(WIDTH) / COLUMNS;

    // Each column sweeps two chunks of the span, so neighbours overlap by one chunk and a few millivolts of
    // offset cannot open a gap between them.
    localparam real STEP = 2.0 * CHUNK / SWEEP_PERIODS;

    real offset [COLUMNS];
    real threshold [COLUMNS];
    int  code [COLUMNS];
    bit  fired [COLUMNS];
    int  hits [0:CODES];
    int  ideal_hits [0:CODES];
    int  count;
    bit  converting;
    bit  garbled;

    int seed;

    initial begin
        seed = SEED;
        for (int c = 0; c < COLUMNS; c++)
            offset[c] = 1.0e-6 * $dist_normal(seed, 0, OFFSET_SIGMA_UV);
        for (int i = 0; i <= CODES; i++) begin
            hits[i] = 0;
            ideal_hits[i] = 0;
        end
        ramps = 0;
        worst_error = 0;
        sweep_done = 0;
        covered_low = 0;
        covered_high = 0;
        missing_codes = 0;
        first_missing = -1;
        unhit_ideal = 0;
        unreadable = 0;
        converting = 0;
        count = 0;
    end

    // column inputs for this ramp
    function automatic real column_input(input int c, input int ramp);
        int j = ramp - SWEEP_FIRST;
        if (j >= 0 && j < SWEEP_PERIODS)
            return TOP - LSB * ((c - 0.5) * CHUNK + j * STEP);
        return TOP - LSB * (c + 0.5) * CHUNK;
    endfunction

    function automatic bit finite(input real value);
        return value == value && value < 1.0e300 && value > -1.0e300;
    endfunction

    // first count at which the ideal ramp lies below the level
    function automatic int ideal_code(input real top, input real level);
        int k;
        if (top < level) return 0;
        k = $rtoi((top - level) / LSB) + 1;
        if (k > CODES) k = CODES;
        while (k > 0 && top - (k - 1) * LSB < level) k--;
        while (k < CODES && !(top - k * LSB < level)) k++;
        return k;
    endfunction

    task automatic finish_ramp();
        int ideal, error, worst;
        bit in_sweep = ramps >= SWEEP_FIRST && ramps < SWEEP_FIRST + SWEEP_PERIODS;

        worst = 0;
        for (int c = 0; c < COLUMNS; c++) begin
            if (!fired[c]) code[c] = CODES;
            ideal = ideal_code(code0_level, threshold[c]);
            error = code[c] > ideal ? code[c] - ideal : ideal - code[c];
            if (error > worst) worst = error;
            if (in_sweep) begin
                hits[code[c]]++;
                ideal_hits[ideal]++;
            end
        end
        worst_error = worst;
        if (garbled || !finite(code0_level)) unreadable++;

        if (ramps == SWEEP_FIRST + SWEEP_PERIODS - 1) begin
            // covered range: what the ideal transfer hit, without the end bins
            covered_low = 1;
            while (covered_low < CODES && ideal_hits[covered_low] == 0) covered_low++;
            covered_high = CODES - 1;
            while (covered_high > 0 && ideal_hits[covered_high] == 0) covered_high--;
            for (int i = covered_low; i <= covered_high; i++) begin
                if (hits[i] == 0 && missing_codes == 0) first_missing = i;
                if (hits[i] == 0) missing_codes++;
                if (ideal_hits[i] == 0) unhit_ideal++;
            end
            sweep_done = 1;
        end
        ramps = ramps + 1;
    endtask

    // SENSE moves on the rising edge, so the comparators are read half a cycle later to avoid a race with it
    always @(negedge clk) begin
        if (code0) begin
            for (int c = 0; c < COLUMNS; c++) begin
                threshold[c] = column_input(c, ramps) + offset[c];
                fired[c] = 0;
            end
            count = 0;
            converting = 1;
            garbled = 0;
        end

        if (converting) begin
            if (!finite(sense)) garbled = 1;
            for (int c = 0; c < COLUMNS; c++)
                if (!fired[c] && sense < threshold[c]) begin
                    code[c] = count;
                    fired[c] = 1;
                end
            if (count == CODES - 1) begin
                converting = 0;
                finish_ramp();
            end else
                count = count + 1;
        end
    end

endmodule
