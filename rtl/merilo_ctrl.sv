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
    input  logic [3:0] dac_fraction,        // integrator bits below the code, for a warm start
    input  logic       band_override_en,
    input  logic [2:0] band_override,

    // ANALOG CONTROLS
    output logic       inj_en,
    output logic [2:0] b,                   // band capacitor enables, band 7 fastest
    output logic [7:0] dac,
    output logic [14:0] dac_segments,       // thermometer of dac[7:4]
    output logic [2:0] n_out,

    // STATUS
    output logic       locked,
    output logic       lol,
    output logic       lor,
    output logic       fail,
    output logic [2:0] band,
    output logic [7:0] code
);

    // RESETS
    logic ref_rst_n;
    logic run_request_n;
    logic run_rst_n;
    logic div_rst_n;

    merilo_reset_sync ref_reset (
        .clk        (refclk),
        .rst_n      (rst_n),
        .sync_rst_n (ref_rst_n)
    );

    // A lost reference clears the sequence at once, while refclk is still dead,
    // and its release waits for two edges of the returning reference.
    assign run_request_n = rst_n && !lor;

    merilo_reset_sync run_reset (
        .clk        (refclk),
        .rst_n      (run_request_n),
        .sync_rst_n (run_rst_n)
    );

    merilo_reset_sync div_reset (
        .clk        (divclk),
        .rst_n      (rst_n),
        .sync_rst_n (div_rst_n)
    );

    // REGISTER SYNCHRONISER
    logic [2:0] n_sync;
    logic       warm_sync;
    logic [2:0] band_preset_sync;
    logic [7:0] dac_preset_sync;
    logic [3:0] fraction_sync;
    logic       override_en_sync;
    logic [2:0] override_sync;

    merilo_sync #(.WIDTH(23)) registers (
        .clk   (refclk),
        .rst_n (ref_rst_n),
        .d     ({n, warm, band_preset, dac_preset, dac_fraction, band_override_en, band_override}),
        .q     ({n_sync, warm_sync, band_preset_sync, dac_preset_sync, fraction_sync, override_en_sync,
                 override_sync})
    );

    // COUNTS
    logic       clear;
    logic       done;
    logic [7:0] count;
    logic [6:0] beats;

    merilo_count counter (
        .divclk    (divclk),
        .div_rst_n (div_rst_n),
        .refclk    (refclk),
        .rst_n     (run_rst_n),
        .clear     (clear),
        .late      (late),
        .done      (done),
        .count     (count),
        .beats     (beats)
    );

    merilo_lor reference (
        .refclk    (refclk),
        .rst_n     (ref_rst_n),
        .divclk    (divclk),
        .div_rst_n (div_rst_n),
        .lor       (lor)
    );

    // SEQUENCE
    logic       active;
    logic       decide;
    logic       load;
    logic [7:0] load_code;
    logic [3:0] load_fraction;
    logic       inject;
    logic [2:0] band_held;
    logic       loaded;
    logic       two_wrong;
    logic       one_sided;
    logic       saturated;
    logic       saturated_high;
    logic [7:0] track_code;
    logic [14:0] track_segments;

    merilo_seq sequencer (
        .refclk           (refclk),
        .rst_n            (ref_rst_n),
        .run_rst_n        (run_rst_n),
        .n                (n_sync),
        .warm             (warm_sync),
        .band_preset      (band_preset_sync),
        .dac_preset       (dac_preset_sync),
        .dac_fraction     (fraction_sync),
        .band_override_en (override_en_sync),
        .band_override    (override_sync),
        .done             (done),
        .count            (count),
        .beats            (beats),
        .locked           (locked),
        .two_wrong        (two_wrong),
        .one_sided        (one_sided),
        .saturated        (saturated),
        .saturated_high   (saturated_high),
        .clear            (clear),
        .active           (active),
        .decide           (decide),
        .load             (load),
        .load_code        (load_code),
        .load_fraction    (load_fraction),
        .inject           (inject),
        .band             (band_held),
        .loaded           (loaded),
        .lol              (lol),
        .fail             (fail)
    );

    // TRACKING
    merilo_track track (
        .refclk         (refclk),
        .rst_n          (ref_rst_n),
        .load           (load),
        .enable         (decide),
        .late           (late),
        .load_code      (load_code),
        .load_fraction  (load_fraction),
        .code           (track_code),
        .segments       (track_segments),
        .saturated      (saturated),
        .saturated_high (saturated_high)
    );

    // LOCK
    merilo_lock lock (
        .refclk    (refclk),
        .rst_n     (run_rst_n),
        .active    (active),
        .done      (done),
        .count     (count),
        .decide    (decide),
        .late      (late),
        .saturated (saturated),
        .locked    (locked),
        .two_wrong (two_wrong),
        .one_sided (one_sided)
    );

    // INJECTION
    // Enabled and disabled on the falling reference edge, so the first pulse
    // comes from a rising reference edge and never from the enable itself.
    always_ff @(negedge refclk or negedge run_rst_n) begin
        if (!run_rst_n) inj_en <= 1'b0;
        else            inj_en <= inject;
    end

    // OUTPUTS
    // Until the first load the codes come straight from the register inputs,
    // because a flop's reset value cannot follow them. The mux switches on the
    // edge that loads the same values into the integrator, a cycle after the
    // sequencer's own flag, to keep glitches off the ring's controls.
    logic       codes_loaded;
    logic [2:0] start_band;
    logic [7:0] start_code;
    logic [14:0] start_segments;

    assign start_band = band_override_en ? band_override
                      : warm             ? band_preset
                      :                    3'd4;
    assign start_code = warm ? dac_preset : 8'd128;

    merilo_thermo start_decode (
        .nibble   (start_code[7:4]),
        .segments (start_segments)
    );

    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) codes_loaded <= 1'b0;
        else            codes_loaded <= loaded;
    end

    assign band  = codes_loaded ? band_held  : start_band;
    assign dac   = codes_loaded ? track_code : start_code;
    assign dac_segments = codes_loaded ? track_segments : start_segments;
    assign b     = ~band;
    assign code  = dac;
    assign n_out = n;

endmodule
