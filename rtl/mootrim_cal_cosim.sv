// Co-simulation wrapper that packs the calibration ports into one input and one output vector.
module mootrim_cal_cosim (
    input  logic [2:0]  din,   // {late, rst_n, cal_clk}
    output logic [11:0] dout   // {track, locked, fine[3:0], dac[5:0]}
);

    mootrim_cal core (
        .cal_clk (din[0]),
        .rst_n   (din[1]),
        .late    (din[2]),
        .dac     (dout[5:0]),
        .fine    (dout[9:6]),
        .locked  (dout[10]),
        .track   (dout[11])
    );

endmodule
