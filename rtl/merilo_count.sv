// Divided-clock cycles and detector beats counted over windows of 64 reference cycles.
module merilo_count (
    input  logic       divclk,
    input  logic       div_rst_n,
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       clear,        // hold the window open at its start
    input  logic       late,
    output logic       done,         // one cycle after each full window
    output logic [7:0] count,
    output logic [6:0] beats         // changes of the late bit in the window
);

    // DIVCLK DOMAIN
    logic [7:0] binary;
    logic [7:0] binary_next;
    logic [7:0] gray;

    assign binary_next = binary + 8'd1;

    // The gray code leaves a flop directly, so the synchroniser never sees a
    // combinational glitch or two bits moving at once.
    always_ff @(posedge divclk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // REFCLK DOMAIN
    logic [7:0] gray_sync;
    logic [7:0] sample;
    logic [7:0] base;
    logic [5:0] cycle;

    merilo_sync #(.WIDTH(8)) gray_to_ref (
        .clk   (refclk),
        .rst_n (rst_n),
        .d     (gray),
        .q     (gray_sync)
    );

    always_comb begin
        for (int i = 0; i < 8; i++) sample[i] = ^(gray_sync >> i);
    end

    // BEATS
    // With injection off the detector samples the free-running ring once a
    // reference cycle, so its bit changes twice for every ring cycle the ring
    // gains or loses on N times the reference. That reads the detuning 2N times
    // finer than the divided count, but without its sign.
    logic       late_last;
    logic [6:0] changes;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) late_last <= 1'b0;
        else        late_last <= late;
    end

    // WINDOWS
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            cycle   <= '0;
            base    <= '0;
            done    <= 1'b0;
            count   <= '0;
            changes <= '0;
            beats   <= '0;
        end else begin
            done <= 1'b0;
            if (clear) begin
                cycle   <= '0;
                base    <= sample;
                changes <= '0;
            end else begin
                cycle <= cycle + 6'd1;
                if (late != late_last && changes != '1) changes <= changes + 7'd1;
                if (cycle == '1) begin
                    done    <= 1'b1;
                    count   <= sample - base;
                    base    <= sample;
                    beats   <= changes + 7'(late != late_last && changes != '1);
                    changes <= '0;
                end
            end
        end
    end

endmodule
