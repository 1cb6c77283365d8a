`timescale 1ns / 1ps

// Single-vector wrapper for XSPICE d_cosim. The d_cosim instance lists din and
// dout bits from the most significant down, so the first net in each bracket
// is din[10] (tch[7]) and dout[7] (azhold).
module row_sequencer_cosim (
    input  wire [10:0] din,   // {tch[7:0], start, rst_n, clk}
    output wire [7:0]  dout   // {azhold, az, busy, shs, shr, caprst, tg, rst}
);

    row_sequencer sequencer (
        .clk    (din[0]),
        .rst_n  (din[1]),
        .start  (din[2]),
        .tch    (din[10:3]),
        .rst    (dout[0]),
        .tg     (dout[1]),
        .caprst (dout[2]),
        .shr    (dout[3]),
        .shs    (dout[4]),
        .busy   (dout[5]),
        .az     (dout[6]),
        .azhold (dout[7])
    );

endmodule
