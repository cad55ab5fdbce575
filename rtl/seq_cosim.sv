// d_cosim wrapper: one input vector and one output vector, as ngspice's bridge expects
`timescale 1ns / 1ps

module seq_cosim (
    input  logic [1:0] din,
    output logic [10:0] dout
);

    seq u_seq (
        .clk   (din[0]),
        .rst_n (din[1]),
        .pre   (dout[0]),
        .rst   (dout[1]),
        .az    (dout[2]),
        .trk   (dout[3]),
        .run   (dout[4]),
        .xfr   (dout[5]),
        .code0 (dout[6]),
        .ready (dout[7]),
        .wide  (dout[8]),
        .arm   (dout[9]),
        .fine  (dout[10])
    );

endmodule
