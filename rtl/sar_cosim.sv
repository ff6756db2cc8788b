`timescale 1ns / 1ps

module sar_cosim (
    input  logic [15:0] din,   // {code_in[8:0], pd, load, dec, gain, cal, rst_n, clk}
    output logic [11:0] dout   // {cmpclk, g32, done, trim[8:0]}
);

    sar core (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .cal     (din[2]),
        .gain    (din[3]),
        .dec     (din[4]),
        .load    (din[5]),
        .pd      (din[6]),
        .code_in (din[15:7]),
        .trim    (dout[8:0]),
        .done    (dout[9]),
        .g32     (dout[10]),
        .cmpclk  (dout[11])
    );

endmodule
