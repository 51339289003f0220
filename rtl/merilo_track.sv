// Bang-bang tracking integrator whose integer part is the DAC code.
module merilo_track (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       load,            // take load_code and load_fraction on the next cycle
    input  logic       enable,          // one decision this cycle
    input  logic       late,
    input  logic [7:0] load_code,
    input  logic [3:0] load_fraction,
    output logic [7:0] code,
    output logic [14:0] segments,       // thermometer copy of code[7:4]
    output logic       saturated,       // the last decision was clipped at a rail
    output logic       saturated_high
);

    localparam logic [11:0] FULL = '1;   // 255 + 15/16
    localparam logic [11:0] STEP = 12'd1;

    logic [11:0] integ;
    logic [11:0] integ_next;
    logic        clip;

    // LOAD
    // A load is taken one cycle after the sequencer asks for it, because the
    // search's arithmetic and the segment decode do not fit one slow-corner cycle
    // together. The code outputs follow the same delay.
    logic        load_held;
    logic [11:0] load_value;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            load_held  <= 1'b0;
            load_value <= '0;
        end else begin
            load_held  <= load;
            load_value <= {load_code, load_fraction};
        end
    end

    // INTEGRATOR
    // Every code comes from a count or an earlier lock, so the loop starts at the
    // fine gain. Whole-LSB steps while the first pulses pull the phase in read the
    // side the phase started on as a frequency error, and drove the ring out of reach.
    always_comb begin
        if (late) begin
            clip       = integ > FULL - STEP;
            integ_next = clip ? FULL : integ + STEP;
        end else begin
            clip       = integ < STEP;
            integ_next = clip ? '0 : integ - STEP;
        end
    end

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n)      integ <= '0;
        else if (load_held) integ <= load_value;
        else if (enable)    integ <= integ_next;
    end

    // SATURATION
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            saturated      <= 1'b0;
            saturated_high <= 1'b0;
        end else begin
            saturated      <= enable && !load_held && clip;
            saturated_high <= late;
        end
    end

    // SEGMENTS
    // Decoded ahead of the flop and loaded on the same edge as the integrator,
    // so the segment lines switch with the binary bits and never glitch.
    logic [3:0]  nibble_next;
    logic [14:0] segments_next;

    assign nibble_next = load_held ? load_value[11:8] : integ_next[11:8];

    merilo_thermo decode (
        .nibble   (nibble_next),
        .segments (segments_next)
    );

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n)               segments <= '0;
        else if (load_held || enable) segments <= segments_next;
    end

    assign code = integ[11:4];

endmodule
