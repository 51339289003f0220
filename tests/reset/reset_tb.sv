// Reset test: every output bit of merilo_ctrl known during and after reset.
`timescale 1ps/1ps

module reset_tb;

    logic       refclk = 1'b0;
    logic       divclk = 1'b0;
    logic       rst_n;
    logic       late = 1'b0;
    logic [2:0] n = 3'd2;
    logic       warm = 1'b0;
    logic [2:0] band_preset = 3'd5;
    logic [7:0] dac_preset = 8'd77;
    logic [3:0] dac_fraction = 4'd5;
    logic       band_override_en = 1'b0;
    logic [2:0] band_override = 3'd3;

    logic       inj_en;
    logic [2:0] b;
    logic [7:0] dac;
    logic [14:0] dac_segments;
    logic [2:0] n_out;
    logic       locked;
    logic       lol;
    logic       lor;
    logic       fail;
    logic [2:0] band;
    logic [7:0] code;

    merilo_ctrl dut (.*);

    // CLOCKS
    always #5000 refclk = ~refclk;
    always #4650 divclk = ~divclk;      // about 107 MHz, not a multiple of refclk
    int seed = 7;
    always @(negedge refclk) late <= 1'($random(seed));

    // UNKNOWN OUTPUT BITS
    logic [44:0] outputs;
    logic [44:0] seen = '0;
    logic        checking = 1'b0;

    assign outputs = {dac_segments, inj_en, b, dac, n_out, locked, lol, lor, fail, band, code};

    always #100 begin
        if (checking) begin
            for (int i = 0; i < 45; i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz) seen[i] = 1'b1;
        end
    end

    // SEQUENCE
    initial begin
        rst_n = 1'b0;
        #1000;
        rst_n = 1'b1;
        #1000;
        rst_n = 1'b0;

        // cold start past the bias wait, then warm start with presets and an override
        #30000 checking = 1'b1;
        #50000 rst_n = 1'b1;
        #6000000;
        rst_n = 1'b0;
        warm = 1'b1;
        band_override_en = 1'b1;
        #50000 rst_n = 1'b1;
        #2000000;

        $display("reset_unknowns = %0d", $countones(seen));
        $finish(0);
    end

endmodule
