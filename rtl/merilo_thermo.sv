// Thermometer decode of the DAC's top nibble into its segment enables.
module merilo_thermo (
    input  logic [3:0]  nibble,
    output logic [14:0] segments        // segments[k-1] high for nibble >= k
);

    always_comb begin
        for (int k = 1; k <= 15; k++)
            segments[k-1] = nibble >= 4'(k);
    end

endmodule
