`timescale 1ns/1ps
// Model test bench

`ifndef TEST_CORNER
`define TEST_CORNER "tt"
`endif

module model_test;

    real avdd, dvdd, vrefin;
    logic clk, load, rst_n;
    logic [8:0] code;
    real vout;
    string scenario;
    logic [8:0] codes [0:7] = '{9'd64, 9'd65, 9'd127, 9'd128, 9'd255, 9'd256, 9'd448, 9'd511};

    runlad_model #(.CORNER(`TEST_CORNER)) dut (
        .AVDD(avdd), .DVDD(dvdd), .VREFIN(vrefin),
        .CLK(clk), .LOAD(load), .RST_N(rst_n), .CODE(code), .VOUT(vout));

    // Load a code 1 us from now, LOAD around one CLK edge
    task automatic load_code(input logic [8:0] value);
        #1000;
        code = value;
        load = 1'b1;
        #10 clk = 1'b1;
        #5 clk = 1'b0;
        #5 load = 1'b0;
    endtask

    task automatic report(input string name);
        $display("value %s %.9f %0d %0d", name, vout, dut.errors, dut.warnings);
    endtask

    initial begin
        if (!$value$plusargs("scenario=%s", scenario))
            scenario = "levels";
        avdd = 3.3;
        dvdd = 1.2;
        vrefin = 1.2;
        clk = 1'b0;
        load = 1'b0;
        code = 9'd64;
        rst_n = scenario == "no_reset" ? 1'b1 : 1'b0;
        #100 rst_n = 1'b1;

        // Eight codes, then the step from 64 to 511 sampled between model updates
        if (scenario == "levels") begin
            foreach (codes[i]) begin
                load_code(codes[i]);
                #2980 $display("level %0d %.9f", codes[i], vout);
            end
            load_code(64);
            #3980;
            load_code(511);
            repeat (60) begin
                #25 $display("step %0.1f %.9f", $realtime, vout);
            end
        end

        // No reset at all
        if (scenario == "no_reset") begin
            #2000 report("no_reset");
        end

        // AVDD below its threshold and back
        if (scenario == "avdd_low") begin
            load_code(300);
            #3000 report("before");
            avdd = 2.5;
            #1000 report("low");
            avdd = 3.3;
            #3000 report("after");
        end

        // DVDD dips below the level that keeps the code, then reset
        if (scenario == "dvdd_dip") begin
            load_code(300);
            #3000 report("before");
            dvdd = 0.4;
            #1000 report("low");
            dvdd = 1.2;
            #3000 report("after");
            rst_n = 1'b0;
            #100 rst_n = 1'b1;
            #3000 report("reset");
        end

        // DVDD dips below the detector's threshold only
        if (scenario == "dvdd_sag") begin
            load_code(300);
            #3000 report("before");
            dvdd = 0.6;
            #3000 report("low");
            dvdd = 1.2;
            #3000 report("after");
        end

        // An unknown code line
        if (scenario == "unknown_code") begin
            load_code(9'b1x0000000);
            #3000 report("unknown");
        end

        $finish;
    end

endmodule
