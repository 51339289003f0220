// Control logic with one input and one output vector for d_cosim.
module merilo_cosim (
    // din:  [26] rst_n, [25] refclk, [24] divclk, [23] late, [22:20] n, [19] warm,
    //       [18:16] band_preset, [15:8] dac_preset, [7:4] dac_fraction, [3] band_override_en,
    //       [2:0] band_override
    // out:  [44:30] dac_segments, [29] inj_en, [28:26] b, [25:18] dac, [17:15] n_out,
    //       [14] locked, [13] lol, [12] lor, [11] fail, [10:8] band, [7:0] code
    // A d_cosim instance lists each vector's bits MSB first, din[26] first.
    // The vlnggen shim reads a port's bits with a 32-bit shift, so the output
    // vector is split over two ports, dout_segments holding out[44:30].
    input  logic [26:0] din,
    output logic [14:0] dout_segments,
    output logic [29:0] dout
);

    merilo_ctrl ctrl (
        .rst_n            (din[26]),
        .refclk           (din[25]),
        .divclk           (din[24]),
        .late             (din[23]),
        .n                (din[22:20]),
        .warm             (din[19]),
        .band_preset      (din[18:16]),
        .dac_preset       (din[15:8]),
        .dac_fraction     (din[7:4]),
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
