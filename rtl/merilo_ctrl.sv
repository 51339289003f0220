// Control logic of the MERILO clock multiplier.
module merilo_ctrl (
    input  logic       refclk,
    input  logic       divclk,
    input  logic       rst_n,
    input  logic       late,

    // REGISTERS
    input  logic [2:0] n,                   // N = 8 + n
    input  logic       warm,
    input  logic [2:0] band_preset,
    input  logic [7:0] dac_preset,
    input  logic       band_override_en,
    input  logic [2:0] band_override,

    // ANALOG CONTROLS
    output logic       inj_en,
    output logic [2:0] b,                   // band capacitor enables, band 7 fastest
    output logic [7:0] dac,
    output logic [2:0] n_out,

    // STATUS
    output logic       locked,
    output logic       lol,
    output logic       lor,
    output logic       fail,
    output logic [2:0] band,
    output logic [7:0] code
);

    // START CODES
    logic [2:0] start_band;
    logic [7:0] start_code;

    assign start_band = band_override_en ? band_override
                      : warm             ? band_preset
                      :                    3'd4;
    assign start_code = warm ? dac_preset : 8'd128;

    // SEQUENCE
    logic tracking;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            inj_en   <= 1'b0;
            tracking <= 1'b0;
        end else begin
            inj_en   <= 1'b1;
            tracking <= inj_en;
        end
    end

    // BAND
    logic [2:0] band_held;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n)                           band_held <= '0;
        else if (!inj_en || band_override_en) band_held <= start_band;
    end

    // TRACKING
    logic [7:0] track_code;
    logic       saturated;

    merilo_track track (
        .refclk     (refclk),
        .rst_n      (rst_n),
        .load       (!inj_en),
        .enable     (tracking),
        .late       (late),
        .start_code (start_code),
        .code       (track_code),
        .saturated  (saturated)
    );

    // LOCK
    logic single;

    merilo_edges edges (
        .refclk (refclk),
        .divclk (divclk),
        .rst_n  (rst_n),
        .single (single)
    );

    merilo_lock lock (
        .refclk (refclk),
        .rst_n  (rst_n),
        .good   (tracking && single && !saturated),
        .locked (locked)
    );

    // OUTPUTS
    // Until the first edge the codes come straight from the presets, because a
    // flop's reset value cannot follow a register input. The mux switches one
    // edge after the load, when both inputs already agree, to keep glitches off
    // the ring's controls.
    assign band  = tracking ? band_held  : start_band;
    assign dac   = tracking ? track_code : start_code;
    assign b     = ~band;
    assign code  = dac;
    assign n_out = n;

    assign lol  = 1'b0;
    assign lor  = 1'b0;
    assign fail = 1'b0;

endmodule
