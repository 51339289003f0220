// Bang-bang tracking integrator whose integer part is the DAC code.
module merilo_track (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       load,            // take load_code with a zero fraction
    input  logic       rearm,           // back to the coarse gain
    input  logic       enable,          // one decision this cycle
    input  logic       late,
    input  logic [7:0] load_code,
    output logic [7:0] code,
    output logic       saturated,       // the last decision was clipped at a rail
    output logic       saturated_high
);

    // GAIN SCHEDULE
    localparam int COARSE_CHANGES   = 4;
    localparam int COARSE_DECISIONS = 32;
    localparam int CHANGE_BITS      = $clog2(COARSE_CHANGES);
    localparam int DECISION_BITS    = $clog2(COARSE_DECISIONS);

    localparam logic [11:0] FULL   = '1;    // 255 + 15/16
    localparam logic [11:0] COARSE = 12'd16;
    localparam logic [11:0] FINE   = 12'd1;

    logic [11:0]              integ;
    logic [11:0]              integ_next;
    logic [11:0]              step;
    logic                     clip;
    logic                     fine;
    logic                     last_late;
    logic                     flip;
    logic                     coarse_done;
    logic [CHANGE_BITS-1:0]   changes;
    logic [DECISION_BITS-1:0] decisions;

    assign flip = decisions != '0 && late != last_late;

    assign coarse_done = decisions == DECISION_BITS'(COARSE_DECISIONS - 1)
                      || (flip && changes == CHANGE_BITS'(COARSE_CHANGES - 1));

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            fine      <= 1'b0;
            last_late <= 1'b0;
            changes   <= '0;
            decisions <= '0;
        end else if (load || rearm) begin
            fine      <= 1'b0;
            last_late <= 1'b0;
            changes   <= '0;
            decisions <= '0;
        end else if (enable && !fine) begin
            fine      <= coarse_done;
            last_late <= late;
            decisions <= decisions + 1'b1;
            if (flip) changes <= changes + 1'b1;
        end
    end

    // INTEGRATOR
    assign step = fine ? FINE : COARSE;

    always_comb begin
        if (late) begin
            clip       = integ > FULL - step;
            integ_next = clip ? FULL : integ + step;
        end else begin
            clip       = integ < step;
            integ_next = clip ? '0 : integ - step;
        end
    end

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n)      integ <= '0;
        else if (load)   integ <= {load_code, 4'b0};
        else if (enable) integ <= integ_next;
    end

    // SATURATION
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            saturated      <= 1'b0;
            saturated_high <= 1'b0;
        end else begin
            saturated      <= enable && !load && !rearm && clip;
            saturated_high <= late;
        end
    end

    assign code = integ[11:4];

endmodule
