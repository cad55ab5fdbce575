// Known ramps into column_adc, one shape a run (+ramp=NAME)

// Code 0 is one cycle high, as the sequencer gives it, and SENSE takes the level of count k at the k-th rising
// edge after it. The first ramp keeps the inputs spread over the span and the rest sweep them.

`timescale 1ns / 1ps

module column_adc_tb;

    parameter int  SWEEP_PERIODS = 64;
    parameter int  GAP = 8;            // idle cycles between ramps
    localparam real TOP = 1.3;
    localparam real LSB = 0.8 / 1024;
    localparam int  RAMPS = 1 + SWEEP_PERIODS;

    logic clk = 0;
    logic code0 = 0;
    real  sense = TOP;
    real  code0_level = TOP;
    int   ramps, worst_error, unreadable, covered_low, covered_high, missing_codes, first_missing, unhit_ideal;
    bit   sweep_done;

    always #4 clk = ~clk;

    column_adc #(
        .SWEEP_FIRST(1),
        .SWEEP_PERIODS(SWEEP_PERIODS)
    ) columns (.*);

    typedef enum {IDEAL, STEEP, SHALLOW, STALL, SPLIT, NAN} shape_t;
    shape_t shape;
    string  name;
    real    upper_lsb, lower_lsb;
    real    zero = 0.0;

    function automatic real level(input int k);
        case (shape)
            IDEAL: return TOP - k * LSB;
            STEEP: return TOP - k * LSB * 1.005;
            SHALLOW: return TOP - k * LSB * 0.995;
            STALL: return TOP - (k > 500 ? k - 1 : k) * LSB;
            SPLIT: return TOP - k * LSB + (k < 512 ? upper_lsb : lower_lsb) * LSB;
            default: return k == 300 ? zero / zero : TOP - k * LSB;
        endcase
    endfunction

    int worst_of_sweep = 0;
    int first_worst = -1;

    always @(ramps) if (ramps > 0) begin
        if (ramps == 1) first_worst = worst_error;
        else if (worst_error > worst_of_sweep) worst_of_sweep = worst_error;
    end

    initial begin
        if (!$value$plusargs("ramp=%s", name)) $fatal(1, "column_adc_tb: no +ramp=NAME");
        if (name == "ideal") shape = IDEAL;
        else if (name == "steep") shape = STEEP;
        else if (name == "shallow") shape = SHALLOW;
        else if (name == "stall") shape = STALL;
        else if (name == "split") shape = SPLIT;
        else if (name == "nan") shape = NAN;
        else $fatal(1, "column_adc_tb: unknown ramp shape '%s'", name);
        if (!$value$plusargs("upper_lsb=%f", upper_lsb)) upper_lsb = 0.0;
        if (!$value$plusargs("lower_lsb=%f", lower_lsb)) lower_lsb = 0.0;

        repeat (4) @(posedge clk);
        repeat (RAMPS) begin
            code0 <= 1;
            sense <= level(0);
            @(posedge clk);
            code0 <= 0;
            for (int k = 1; k < 1024; k++) begin
                sense <= level(k);
                @(posedge clk);
            end
            sense <= level(1024);
            repeat (GAP) @(posedge clk);
            sense <= TOP;
        end
        repeat (2) @(posedge clk);

        $display("ramps = %0d", ramps);
        $display("first_worst = %0d", first_worst);
        $display("sweep_worst = %0d", worst_of_sweep);
        $display("unreadable = %0d", unreadable);
        $display("sweep_done = %0d", sweep_done);
        $display("covered_low = %0d", covered_low);
        $display("covered_high = %0d", covered_high);
        $display("unhit_ideal = %0d", unhit_ideal);
        $display("missing_codes = %0d", missing_codes);
        $display("first_missing = %0d", first_missing);
        $finish;
    end

endmodule
