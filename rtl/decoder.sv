// Segment decoder

module decoder (
    input  logic       CLK,
    input  logic       LOAD,
    input  logic       RST_N,
    input  logic [8:0] CODE,
    output logic [6:0] THERM,
    output logic [5:0] BIN
);

    logic [6:0] therm_next;

    // Thermometer code of the three MSBs
    always_comb begin
        for (int k = 0; k < 7; k++)
            therm_next[k] = CODE[8:6] > k;
    end

    // Output registers, reset to code 64
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            THERM <= 7'b0000001;
            BIN   <= 6'b000000;
        end else if (LOAD) begin
            THERM <= therm_next;
            BIN   <= CODE[5:0];
        end
    end

endmodule
