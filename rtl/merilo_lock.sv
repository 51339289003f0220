// Lock flag qualified over consecutive reference cycles.
module merilo_lock (
    input  logic refclk,
    input  logic rst_n,
    input  logic good,    // one divclk edge and an unsaturated integrator
    output logic locked
);

    localparam int QUALIFY_CYCLES = 64;
    localparam int COUNT_BITS     = $clog2(QUALIFY_CYCLES);

    logic [COUNT_BITS-1:0] count;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            count  <= '0;
            locked <= 1'b0;
        end else if (!good) begin
            count  <= '0;
            locked <= 1'b0;
        end else if (count == COUNT_BITS'(QUALIFY_CYCLES - 1)) begin
            locked <= 1'b1;
        end else begin
            count <= count + 1'b1;
        end
    end

endmodule
