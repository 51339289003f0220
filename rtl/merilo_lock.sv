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

    logic              right;
    logic              clean;
    logic              wrong_last;
    logic              last_late;
    logic [7:0]        run;
    logic              summing;         // the lock flag has risen in this tracking
    logic signed [2:0] drift;           // count errors summed since then
    logic signed [2:0] drift_next;
    logic              judged_right;

    // A locked divclk edge can sit on the window's boundary, so 63 and 65 count as right.
    assign right = count >= TARGET - TOLERANCE && count <= TARGET + TOLERANCE;

    // Once the flag has risen, the errors of all later windows are summed. Boundary
    // reads of a locked edge cancel and keep the sum within one count, while a ring
    // that slips fewer than N cycles a window walks it away for good.
    always_comb begin
        drift_next = drift;
        if (count > TARGET && drift != 3'sd3)       drift_next = drift + 3'sd1;
        else if (count < TARGET && drift != -3'sd3) drift_next = drift - 3'sd1;
        if (!right) drift_next = count > TARGET ? 3'sd3 : -3'sd3;
        judged_right = right && (!summing || (drift_next >= -3'sd1 && drift_next <= 3'sd1));
    end

    // WINDOWS
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            locked     <= 1'b0;
            clean      <= 1'b1;
            wrong_last <= 1'b0;
            two_wrong  <= 1'b0;
            summing    <= 1'b0;
            drift      <= '0;
        end else if (!active) begin
            locked     <= 1'b0;
            clean      <= 1'b1;
            wrong_last <= 1'b0;
            two_wrong  <= 1'b0;
            summing    <= 1'b0;
            drift      <= '0;
        end else begin
            two_wrong <= done && !judged_right && wrong_last;
            if (done) begin
                wrong_last <= !judged_right;
                clean      <= 1'b1;
                locked     <= judged_right && (locked || (clean && !saturated));
                if (summing) drift <= drift_next;
                if (judged_right && clean && !saturated) summing <= 1'b1;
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
