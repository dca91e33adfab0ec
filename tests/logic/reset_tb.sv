// Routed decoder reset from an unknown start

`timescale 1ns/1ps

module reset_tb;

    parameter real PERIOD = 20.0;

    logic CLK = 1'bx;
    logic LOAD = 1'bx;
    logic RST_N = 1'bx;
    logic [8:0] CODE = 9'bx;
    logic [6:0] THERM;
    logic [5:0] BIN;

    decoder_routed routed (.CLK(CLK), .LOAD(LOAD), .RST_N(RST_N), .CODE(CODE), .THERM(THERM), .BIN(BIN));

    integer checks = 0;
    logic [12:0] unknown = 13'b0;
    logic clock_running = 1'b0;

    always #(PERIOD / 2) if (clock_running) CLK = (CLK === 1'b1) ? 1'b0 : 1'b1;

    // Note every output line that is not 0 or 1, or not at code 64
    task automatic check_known(input string step);
        logic [12:0] lines;
        lines = {THERM, BIN};
        checks++;
        for (int k = 0; k < 13; k++)
            if (lines[k] !== 1'b0 && lines[k] !== 1'b1)
                unknown[k] = 1'b1;
        $display("reset_tb: %s THERM %b BIN %b", step, THERM, BIN);
    endtask

    initial begin
        // Start with every input and every flop unknown
        #(2 * PERIOD);
        $display("reset_tb: before reset THERM %b BIN %b", THERM, BIN);
        // Reduce with XOR: Icarus 13 reads $isunknown of a concatenation as 1 even when it is known
        if ((^{THERM, BIN}) !== 1'bx)
            $display("reset_tb: error: outputs known before any reset");

        // Assert RST_N with the clock and the other inputs still unknown
        RST_N = 1'b0;
        #1.0;
        check_known("RST_N asserted");

        // Run the clock in reset with LOAD and CODE unknown
        clock_running = 1'b1;
        repeat (4) begin
            @(negedge CLK);
            check_known("clocked in reset");
        end

        // Release with LOAD low and CODE unknown
        LOAD = 1'b0;
        @(negedge CLK);
        RST_N = 1'b1;
        repeat (8) begin
            @(negedge CLK);
            check_known("released, LOAD low");
        end
        // A known code other than 64 is an error; unknown lines are counted above
        if ((^{THERM, BIN}) !== 1'bx && {THERM, BIN} !== 13'b0000001_000000)
            $display("reset_tb: error: code 64 not held after the release");

        $display("reset_tb: checks %0d unknown %0d", checks, $countones(unknown));
        $finish;
    end

endmodule
