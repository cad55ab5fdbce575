// Reset test of the sequencer: no unknown output from the first clock edge after reset asserts

`timescale 1ns / 1ps

module reset_tb;

    import seq_expected::*;

    localparam int HOLD = 3;   // cycles in reset
    localparam int REPORTED = 20;

    logic clk = 0;
    logic rst_n = 1'bx;
    logic pre, rst, az, trk, run, xfr, wide, arm, fine, code0, ready;

    always #4 clk = ~clk;

    seq dut (.*);

    int  unknown_outputs = 0;
    int  restart_failures = 0;
    bit  watching = 0;
    bit  released = 0;
    int  cycle = 0;
    outputs_t now, expected;
    outputs_t mismatch_previous = '0;

    // unknown outputs, on both edges
    task automatic look(input string edge_name);
        now = {fine, arm, wide, pre, rst, az, trk, run, xfr, code0, ready};
        for (int i = 0; i < OUTPUTS; i++)
            if ($isunknown(now[i])) begin
                if (unknown_outputs < REPORTED && released)
                    $display("UNKNOWN %s is %b at the %s edge of %s", name_of(i), now[i], edge_name, where(cycle));
                else if (unknown_outputs < REPORTED)
                    $display("UNKNOWN %s is %b at the %s edge in reset", name_of(i), now[i], edge_name);
                unknown_outputs++;
            end
    endtask

    always @(posedge clk) begin
        if (!watching && rst_n === 1'b0) watching = 1;
        if (watching) look("rising");
        if (released) cycle <= cycle + 1;
    end

    // reset levels while rst_n is low, and the sequence after each release
    always @(negedge clk) if (watching) begin
        look("falling");
        if (!released) begin
            expected = levels(0);
            for (int i = 0; i < OUTPUTS; i++)
                if (now[i] !== expected[i]) begin
                    $display("FAIL in reset: %s is %b, expected %b", name_of(i), now[i], expected[i]);
                    restart_failures++;
                end
        end else begin
            expected = levels(cycle);
            for (int i = 0; i < OUTPUTS; i++) begin
                if (now[i] !== expected[i] && !mismatch_previous[i]) begin
                    $display("FAIL after release: %s is %b at %s, expected %b", name_of(i), now[i], where(cycle),
                             expected[i]);
                    restart_failures++;
                end
                mismatch_previous[i] = now[i] !== expected[i];
            end
        end
    end

    // Reset is asserted a quarter cycle after a rising edge and released between edges too.
    task automatic reset_at(input int at_cycle, input string label);
        wait (cycle == at_cycle);
        @(posedge clk);
        #2 rst_n = 0;
        released = 0;
        $display("reset asserted at %s: %s", where(at_cycle + 1), label);

        // fine, once risen, must fall with rst_n before any clock edge
        @(negedge clk);
        if (at_cycle + 1 >= FINE_AT && fine !== 1'b0) begin
            $display("FAIL fine is %b half a cycle after reset asserted at %s", fine, where(at_cycle + 1));
            restart_failures++;
        end
        repeat (HOLD) @(posedge clk);
        #2 rst_n = 1;
        released = 1;
        cycle = 0;
        mismatch_previous = '0;
    endtask

    initial begin
        #6 rst_n = 0;
        repeat (HOLD) @(posedge clk);
        #2 rst_n = 1;
        released = 1;

        reset_at(300, "power-up");
        reset_at(POWERUP + 60, "reset phase of the first period");
        reset_at(POWERUP + PERIOD + 140, "hold");
        reset_at(POWERUP + 2 * PERIOD + 700, "ramp");
        reset_at(POWERUP + 3 * PERIOD + 1200, "XFR");
        reset_at(POWERUP + 8 * PERIOD + 20, "reset phase just before fine rises");
        reset_at(FINE_AT + 2, "just after fine rose");
        reset_at(POWERUP + 8 * PERIOD + 600, "in fine, half-way through the count of periods to ready");
        reset_at(READY_AT + 1000, "after ready");

        // one clean start through ready
        wait (cycle == READY_AT + PERIOD);
        @(negedge clk);
        $display("restart_failures = %0d", restart_failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
