// Count of divided-clock edges in each reference cycle.
module merilo_edges (
    input  logic refclk,
    input  logic divclk,
    input  logic rst_n,
    output logic single    // exactly one divclk edge since the last refclk edge
);

    // DIVCLK DOMAIN
    logic       div_rst_n;
    logic [2:0] count;
    logic [2:0] count_next;
    logic [2:0] gray;

    merilo_reset_sync div_reset (
        .clk        (divclk),
        .rst_n      (rst_n),
        .sync_rst_n (div_rst_n)
    );

    assign count_next = count + 3'd1;

    // The gray code leaves a flop directly, so the synchroniser never sees a
    // combinational glitch or two bits moving at once.
    always_ff @(posedge divclk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
    end

    // REFCLK DOMAIN
    logic [2:0] gray_sync;
    logic [2:0] sample;
    logic [2:0] previous;

    merilo_sync #(.WIDTH(3)) gray_to_ref (
        .clk   (refclk),
        .rst_n (rst_n),
        .d     (gray),
        .q     (gray_sync)
    );

    assign sample = {gray_sync[2], ^gray_sync[2:1], ^gray_sync};

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) previous <= '0;
        else        previous <= sample;
    end

    assign single = (sample - previous) == 3'd1;

endmodule
