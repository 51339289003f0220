// Loss of reference judged on the divided clock.
module merilo_lor (
    input  logic refclk,
    input  logic rst_n,
    input  logic divclk,
    input  logic div_rst_n,
    output logic lor
);

    localparam int QUIET_CYCLES = 64;      // divclk cycles without a reference tick
    localparam int RETURN_TICKS = 4;

    // REFERENCE TICK
    // The tick changes every fourth reference cycle, so even the slowest
    // divclk (about 50 MHz) samples every level at least twice.
    logic [2:0] ticks;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) ticks <= '0;
        else        ticks <= ticks + 3'd1;
    end

    // DIVCLK DOMAIN
    logic                            tick_sync;
    logic                            tick_last;
    logic                            change;
    logic [$clog2(QUIET_CYCLES)-1:0] quiet;
    logic [$clog2(RETURN_TICKS)-1:0] returns;

    merilo_sync tick_to_div (
        .clk   (divclk),
        .rst_n (div_rst_n),
        .d     (ticks[2]),
        .q     (tick_sync)
    );

    assign change = tick_sync != tick_last;

    always_ff @(posedge divclk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            tick_last <= 1'b0;
            quiet     <= '0;
            returns   <= '0;
            lor       <= 1'b0;
        end else begin
            tick_last <= tick_sync;

            if (change)      quiet <= '0;
            else if (~&quiet) quiet <= quiet + 1'b1;

            if (!change && &quiet) begin
                lor     <= 1'b1;
                returns <= '0;
            end else if (lor && change) begin
                returns <= returns + 1'b1;
                if (&returns) lor <= 1'b0;
            end
        end
    end

endmodule
