// Expected sequencer outputs at each cycle after reset release, for the testbenches
//
// The counts are typed here rather than taken from rtl/seq_pkg.sv, so a slip in the package cannot move the
// check with it. Cycle 0 runs from the release of rst_n to the first rising edge, and cycle c starts at the
// c-th rising edge after the release.

`timescale 1ns / 1ps

package seq_expected;

    localparam int POWERUP = 512;
    localparam int PERIOD = 1244;
    localparam int READY_AT = POWERUP + 16 * PERIOD;

    // output order in every vector below
    localparam int PRE = 7, RST = 6, AZ = 5, TRK = 4, RUN = 3, XFR = 2, CODE0 = 1, READY = 0;

    function automatic string name_of(input int index);
        case (index)
            PRE: return "pre";
            RST: return "rst";
            AZ: return "az";
            TRK: return "trk";
            RUN: return "run";
            XFR: return "xfr";
            CODE0: return "code0";
            default: return "ready";
        endcase
    endfunction

    function automatic logic [7:0] levels(input int cycle);
        int phase;
        logic [7:0] out = '0;

        if (cycle < POWERUP) begin
            out[PRE] = cycle < POWERUP - 1;
            out[RST] = 1;
            out[AZ] = 1;
            out[TRK] = 1;
            return out;
        end

        phase = (cycle - POWERUP) % PERIOD;
        out[RST] = phase < 128;
        out[AZ] = phase < 1180;
        out[TRK] = phase < 1181;
        out[RUN] = phase >= 144 && phase < 1180;
        out[XFR] = phase >= 1182 && phase < 1243;
        out[CODE0] = phase == 156;
        out[READY] = cycle >= READY_AT;
        return out;
    endfunction

    function automatic string where(input int cycle);
        if (cycle < POWERUP) return $sformatf("cycle %0d (power-up)", cycle);
        return $sformatf("cycle %0d (period %0d, phase %0d)", cycle, (cycle - POWERUP) / PERIOD,
                         (cycle - POWERUP) % PERIOD);
    endfunction

endpackage
