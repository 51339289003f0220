// Lock and loss-of-lock judged over count windows while tracking.
module merilo_lock (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       active,       // tracking; every flag clears without it
    input  logic       done,
    input  logic [7:0] count,
    input  logic       decide,
    input  logic       late,
    input  logic       saturated,
    output logic       locked,
    output logic       two_wrong,    // second wrong window in a row
    output logic       one_sided     // 256 decisions of one sign
);

    localparam logic [7:0] TARGET    = 8'd64;
    localparam logic [7:0] TOLERANCE = 8'd1;

    logic       right;
    logic       clean;
    logic       wrong_last;
    logic       last_late;
    logic [7:0] run;

    // A locked divclk edge can sit on the window's boundary, so 63 and 65 count as right.
    assign right = count >= TARGET - TOLERANCE && count <= TARGET + TOLERANCE;

    // WINDOWS
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            locked     <= 1'b0;
            clean      <= 1'b1;
            wrong_last <= 1'b0;
            two_wrong  <= 1'b0;
        end else if (!active) begin
            locked     <= 1'b0;
            clean      <= 1'b1;
            wrong_last <= 1'b0;
            two_wrong  <= 1'b0;
        end else begin
            two_wrong <= done && !right && wrong_last;
            if (done) begin
                if (right && clean && !saturated) locked <= 1'b1;
                wrong_last <= !right;
                clean      <= 1'b1;
            end else if (saturated) begin
                clean <= 1'b0;
            end
        end
    end

    // ONE-SIDED DECISIONS
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            last_late <= 1'b0;
            run       <= '0;
            one_sided <= 1'b0;
        end else if (!active) begin
            last_late <= 1'b0;
            run       <= '0;
            one_sided <= 1'b0;
        end else begin
            one_sided <= 1'b0;
            if (decide) begin
                last_late <= late;
                if (run == '0 || late != last_late) begin
                    run <= 8'd1;
                end else if (run == '1) begin
                    run       <= 8'd1;
                    one_sided <= 1'b1;
                end else begin
                    run <= run + 8'd1;
                end
            end
        end
    end

endmodule
