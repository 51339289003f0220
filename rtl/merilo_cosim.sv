// Control logic with one input and one output vector for d_cosim.
module merilo_cosim (
    // din:  [22] rst_n, [21] refclk, [20] divclk, [19] late, [18:16] n, [15] warm,
    //       [14:12] band_preset, [11:4] dac_preset, [3] band_override_en, [2:0] band_override
    // out:  [44:30] dac_segments, [29] inj_en, [28:26] b, [25:18] dac, [17:15] n_out,
    //       [14] locked, [13] lol, [12] lor, [11] fail, [10:8] band, [7:0] code
    // A d_cosim instance lists each vector's bits MSB first, din[22] first.
    // The vlnggen shim reads a port's bits with a 32-bit shift, so the output
    // vector is split over two ports, dout_segments holding out[44:30].
    input  logic [22:0] din,
    output logic [14:0] dout_segments,
    output logic [29:0] dout
);

    merilo_ctrl ctrl (
        .rst_n            (din[22]),
        .refclk           (din[21]),
        .divclk           (din[20]),
        .late             (din[19]),
        .n                (din[18:16]),
        .warm             (din[15]),
        .band_preset      (din[14:12]),
        .dac_preset       (din[11:4]),
        .band_override_en (din[3]),
        .band_override    (din[2:0]),
        .dac_segments     (dout_segments),
        .inj_en           (dout[29]),
        .b                (dout[28:26]),
        .dac              (dout[25:18]),
        .n_out            (dout[17:15]),
        .locked           (dout[14]),
        .lol              (dout[13]),
        .lor              (dout[12]),
        .fail             (dout[11]),
        .band             (dout[10:8]),
        .code             (dout[7:0])
    );

endmodule
