`timescale 1ns/1ps
// Model check at the bench's codes and step

// Icarus can't hand a string parameter on to the model's CORNER, so the corner comes as a macro
`ifndef MODEL_CORNER
`define MODEL_CORNER "tt"
`endif

module model_check;

    real avdd, dvdd, vrefin;
    logic clk, load, rst_n;
    logic [8:0] code;
    real vout;
    string codes_path, levels_path, step_path;
    integer codes_file, levels_file, step_file, found, value;
    bit recording;

    runlad_model #(.CORNER(`MODEL_CORNER)) dut (
        .AVDD(avdd), .DVDD(dvdd), .VREFIN(vrefin),
        .CLK(clk), .LOAD(load), .RST_N(rst_n), .CODE(code), .VOUT(vout));

    // Load a code on a CLK edge at the given time, LOAD 10 ns ahead as in the transistor bench
    task automatic load_at(input real when, input int value);
        if (when - 10.0 < $realtime) begin
            $display("model_check: error: a load at %0.1f ns comes too late", when);
            $fatal(1);
        end
        #(when - 10.0 - $realtime);
        code = value;
        load = 1'b1;
        #10.0;
        if (recording)
            $fwrite(step_file, "%.6e %.9e %.3f\n", $realtime * 1e-9, vout, 0.0);
        clk = 1'b1;
        #5.0 clk = 1'b0;
        #5.0 load = 1'b0;
    endtask

    // Record the step as the transistor bench writes it (time, VOUT, CLK) at every model update
    always @(vout, clk)
        if (recording)
            $fwrite(step_file, "%.6e %.9e %.3f\n", $realtime * 1e-9, vout, clk ? dvdd : 0.0);

    initial begin
        real when;
        if (!$value$plusargs("avdd=%f", avdd) || !$value$plusargs("dvdd=%f", dvdd) || !$value$plusargs("vrefin=%f", vrefin)
            || !$value$plusargs("codes=%s", codes_path) || !$value$plusargs("levels=%s", levels_path)
            || !$value$plusargs("step=%s", step_path)) begin
            $display("model_check: error: give +avdd= +dvdd= +vrefin= +codes= +levels= +step=");
            $fatal(1);
        end

        // Supplies up and reset from time 0
        clk = 1'b0;
        load = 1'b0;
        rst_n = 1'b0;
        code = 9'd64;
        recording = 1'b0;
        #100.0 rst_n = 1'b1;

        // Step to 511 at 10 us and back to 64 at 15.2 us
        step_file = $fopen(step_path, "w");
        if (step_file == 0) begin
            $display("model_check: error: can't write %s", step_path);
            $fatal(1);
        end
        $fwrite(step_file, "time vout clk\n");
        #(9000.0 - $realtime);
        recording = 1'b1;
        load_at(10000.0, 511);
        load_at(15200.0, 64);
        #(20300.0 - $realtime);
        $fwrite(step_file, "%.6e %.9e %.3f\n", $realtime * 1e-9, vout, 0.0);
        recording = 1'b0;
        $fclose(step_file);

        // Check codes, 5 us each, read 4.9 us after the load
        codes_file = $fopen(codes_path, "r");
        levels_file = $fopen(levels_path, "w");
        if (codes_file == 0 || levels_file == 0) begin
            $display("model_check: error: can't read %s or write %s", codes_path, levels_path);
            $fatal(1);
        end
        $fwrite(levels_file, "code vout\n");
        when = 21000.0;
        while ($fscanf(codes_file, "%d", value) == 1) begin
            load_at(when, value);
            #(when + 4900.0 - $realtime);
            $fwrite(levels_file, "%0d %.9e\n", value, vout);
            when = when + 5000.0;
        end
        $fclose(codes_file);
        $fclose(levels_file);
        $display("model_check: %0d errors, %0d warnings", dut.errors, dut.warnings);
        $finish;
    end

endmodule
