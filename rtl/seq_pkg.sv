// gabramp sequencer counts in 125 MHz cycles. seq.sv, the bench decks (through build/seq_counts.spice)
// and the loop model all read this table; scripts/seq_counts.py parses it, so keep one constant a line.

`timescale 1ns / 1ps

package seq_pkg;

    // phase lengths
    localparam int N_POWERUP = 512;   // bias start-up, VFB preset through PRE
    localparam int N_RESET   = 128;   // C1 shorted, offsets stored, C2 at rest
    localparam int N_HOLD    = 16;
    localparam int N_PRE     = 12;    // pre-roll from RUN to code 0, two lags of the ladder
    localparam int N_CODES   = 1024;
    localparam int N_CAL     = 64;
    localparam int N_XFR     = 61;    // ends one cycle before AZ closes again
    localparam int N_READY   = 16;    // periods after power-up before ready
    localparam int N_QUIET   = 75;    // last cycles of reset on the offset store's narrow path, 600 ns
    localparam int N_ARM     = 4;     // cycles into hold at which the store's plate moves to VH and the lift drops
    localparam int N_ACQ     = 8;     // periods of acquisition before fine joins C4x
    localparam int FINE_ON   = 32;    // cycle of the period in which fine rises, once AZ has settled the island

    // boundaries, cycles from the start of a period
    localparam int WIDE_OFF = N_RESET - N_QUIET;
    localparam int ARM_ON  = N_RESET + N_ARM;
    localparam int RUN_ON  = N_RESET + N_HOLD;
    localparam int CODE0   = RUN_ON + N_PRE;
    localparam int SAMPLE  = CODE0 + N_CODES;   // AZ opens and RUN stops at the code-1024 edge
    localparam int TRK_OFF = SAMPLE + 1;
    localparam int XFR_ON  = SAMPLE + 2;
    localparam int XFR_OFF = XFR_ON + N_XFR;
    localparam int PERIOD  = SAMPLE + N_CAL;

endpackage
