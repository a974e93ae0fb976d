// Lap controller as one input and one output vector for d_cosim
`timescale 1ns / 1ps

// d_cosim hands the first node of each list to the leftmost bit, so the ranges ascend
module lapctl_cosim (
    input  logic [0:12] din,
    output logic [0:18] dout
);

    lapctl core (
        .refclk   (din[0]),
        .clk0     (din[1]),
        .tap11    (din[2]),
        .tap22    (din[3]),
        .en       (din[4]),
        .oe       (din[5]),
        .code     ({din[12], din[11], din[10], din[9], din[8], din[7], din[6]}),
        .hold     (dout[0]),
        .sel_hi   ({dout[6], dout[5], dout[4], dout[3], dout[2], dout[1]}),
        .sel_lo   ({dout[12], dout[11], dout[10], dout[9], dout[8], dout[7]}),
        .pol      (dout[13]),
        .arm_open (dout[14]),
        .arm_close(dout[15]),
        .force_low(dout[16]),
        .frame    (dout[17]),
        .pfd_hold (dout[18])
    );

endmodule
