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

    // fine rises at cycle 32 of the ninth period and stays until the next reset
    localparam int FINE_AT = POWERUP + 8 * PERIOD + 32;

    // output order in every vector below
    localparam int OUTPUTS = 11;
    localparam int FINE = 10, ARM = 9, WIDE = 8;
    localparam int PRE = 7, RST = 6, AZ = 5, TRK = 4, RUN = 3, XFR = 2, CODE0 = 1, READY = 0;

    typedef logic [OUTPUTS-1:0] outputs_t;

    function automatic string name_of(input int index);
        case (index)
            FINE: return "fine";
            ARM: return "arm";
            WIDE: return "wide";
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

    function automatic outputs_t levels(input int cycle);
        int phase;
        outputs_t out = '0;

        if (cycle < POWERUP) begin
            out[PRE] = cycle < POWERUP - 1;
            out[RST] = 1;
            out[AZ] = 1;
            out[TRK] = 1;
            out[WIDE] = 1;
            return out;
        end

        phase = (cycle - POWERUP) % PERIOD;
        out[RST] = phase < 128;
        out[WIDE] = phase < 53;
        out[ARM] = phase >= 132 && phase < 1180;
        out[AZ] = phase < 1180;
        out[TRK] = phase < 1181;
        out[RUN] = phase >= 144 && phase < 1180;
        out[XFR] = phase >= 1182 && phase < 1243;
        out[CODE0] = phase == 156;
        out[FINE] = cycle >= FINE_AT;
        out[READY] = cycle >= READY_AT;
        return out;
    endfunction

    function automatic string where(input int cycle);
        if (cycle < POWERUP) return $sformatf("cycle %0d (power-up)", cycle);
        return $sformatf("cycle %0d (period %0d, phase %0d)", cycle, (cycle - POWERUP) / PERIOD,
                         (cycle - POWERUP) % PERIOD);
    endfunction

endpackage
