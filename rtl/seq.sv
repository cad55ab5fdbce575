// gabramp sequencer
//
// A cycle counter at the 125 MHz column clock steps gabramp through power-up, then through the same
// period forever: reset with auto-zero, hold, ramp, calibrate. Every output is a register, and switches
// that must not overlap change at least one cycle apart. AZ opens at the code-1024 edge, which is the
// loop's sampling instant, TRK one cycle later, and XFR only after TRK has opened. The offset store settles
// through its wide path (WIDE) for the first part of reset and through its narrow one for the rest; ARM moves
// its plate to VH a few cycles into hold, so RUN only steers. FINE joins the tracking capacitor N_ACQ periods
// after power-up and stays until the next reset.

`timescale 1ns / 1ps

module seq
    import seq_pkg::*;
(
    input  logic clk,
    input  logic rst_n,
    output logic pre,
    output logic rst,
    output logic az,
    output logic trk,
    output logic run,
    output logic xfr,
    output logic wide,
    output logic arm,
    output logic fine,
    output logic code0,
    output logic ready
);

    localparam int CW = $clog2(PERIOD + N_POWERUP + 1);
    localparam int PW = $clog2(N_READY + 1);

    logic          powerup;
    logic [CW-1:0] count;
    logic [PW-1:0] periods;

    // phase counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            powerup <= 1'b1;
            count   <= '0;
            periods <= '0;
        end else if (powerup) begin
            if (count == CW'(N_POWERUP - 1)) begin
                powerup <= 1'b0;
                count   <= '0;
            end else begin
                count <= count + 1'b1;
            end
        end else if (count == CW'(PERIOD - 1)) begin
            count <= '0;
            if (periods != PW'(N_READY))
                periods <= periods + 1'b1;
        end else begin
            count <= count + 1'b1;
        end
    end

    // Outputs are decoded from the count that the counter will hold after this edge, so each one is a
    // plain register and changes exactly on the phase boundary.
    logic          next_powerup;
    logic [CW-1:0] next_count;
    logic [PW-1:0] next_periods;

    always_comb begin
        next_powerup = powerup;
        next_count   = count + 1'b1;
        next_periods = periods;
        if (powerup && count == CW'(N_POWERUP - 1)) begin
            next_powerup = 1'b0;
            next_count   = '0;
        end else if (!powerup && count == CW'(PERIOD - 1)) begin
            next_count = '0;
            if (periods != PW'(N_READY))
                next_periods = periods + 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pre   <= 1'b1;
            rst   <= 1'b1;
            az    <= 1'b1;
            trk   <= 1'b1;
            run   <= 1'b0;
            xfr   <= 1'b0;
            wide  <= 1'b1;
            arm   <= 1'b0;
            fine  <= 1'b0;
            code0 <= 1'b0;
            ready <= 1'b0;
        end else if (next_powerup) begin
            // PRE opens one cycle before the first reset starts, while AZ still holds the island
            pre   <= next_count != CW'(N_POWERUP - 1);
            rst   <= 1'b1;
            az    <= 1'b1;
            trk   <= 1'b1;
            run   <= 1'b0;
            xfr   <= 1'b0;
            wide  <= 1'b1;
            arm   <= 1'b0;
            fine  <= 1'b0;
            code0 <= 1'b0;
            ready <= 1'b0;
        end else begin
            pre   <= 1'b0;
            rst   <= next_count < CW'(N_RESET);
            az    <= next_count < CW'(SAMPLE);
            trk   <= next_count < CW'(TRK_OFF);
            run   <= next_count >= CW'(RUN_ON) && next_count < CW'(SAMPLE);
            xfr   <= next_count >= CW'(XFR_ON) && next_count < CW'(XFR_OFF);
            wide  <= next_count < CW'(WIDE_OFF);
            arm   <= next_count >= CW'(ARM_ON) && next_count < CW'(SAMPLE);
            fine  <= next_periods > PW'(N_ACQ) || (next_periods == PW'(N_ACQ) && next_count >= CW'(FINE_ON));
            code0 <= next_count == CW'(CODE0);
            // rises on the boundary that ends the last period before ready, with the count that wraps there
            ready <= periods == PW'(N_READY) || (periods == PW'(N_READY - 1) && count == CW'(PERIOD - 1));
        end
    end

endmodule
