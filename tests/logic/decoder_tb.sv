// Decoder testbench around the model

`timescale 1ns/1ps

module decoder_tb;

    parameter integer SEED = 20261;
    parameter real PERIOD = 20.0;
    parameter real WINDOW = 2.0;
    parameter integer SETTLE_CYCLES = 250;
    parameter real TOLERANCE_LSB = 0.5;
    parameter real AVDD_NOMINAL = 3.3;
    parameter real DVDD_NOMINAL = 1.2;

    logic CLK = 1'b0;
    logic LOAD = 1'b0;
    logic RST_N;
    logic [8:0] CODE = 9'd0;
    real AVDD = 0.0;
    real DVDD = 0.0;
    real VREFIN = 1.2;
    real VOUT;
    real VOUT_NO_RESET;

    logic [6:0] therm_rtl, therm_routed;
    logic [5:0] bin_rtl, bin_routed;
    wire [12:0] outputs_rtl = {therm_rtl, bin_rtl};
    wire [12:0] outputs_routed = {therm_routed, bin_routed};

    // Decoder as written and as routed
    decoder rtl (.CLK(CLK), .LOAD(LOAD), .RST_N(RST_N), .CODE(CODE), .THERM(therm_rtl), .BIN(bin_rtl));
    decoder_routed routed (.CLK(CLK), .LOAD(LOAD), .RST_N(RST_N), .CODE(CODE),
        .THERM(therm_routed), .BIN(bin_routed));

    // Model as the load, and a second one that never sees a reset
    runlad_model #(.CORNER("tt")) model (.AVDD(AVDD), .DVDD(DVDD), .VREFIN(VREFIN),
        .CLK(CLK), .LOAD(LOAD), .RST_N(RST_N), .CODE(CODE), .VOUT(VOUT));
    runlad_model #(.CORNER("tt")) model_no_reset (.AVDD(AVDD), .DVDD(DVDD), .VREFIN(VREFIN),
        .CLK(CLK), .LOAD(LOAD), .RST_N(1'b1), .CODE(CODE), .VOUT(VOUT_NO_RESET));

    integer seed = SEED;
    integer checks = 0;
    integer failures = 0;
    integer expected = 64;
    real reset_time = 1.0;
    real worst_level_lsb = 0.0;
    real last_change [0:1][0:12];

    // Count a failed check and show the first ones
    task automatic fail(input string message);
        failures++;
        if (failures <= 30)
            $display("decoder_tb: FAIL at %.3f ns: %s", $realtime, message);
    endtask

    function automatic logic [6:0] thermometer(input integer code);
        for (int k = 0; k < 7; k++)
            thermometer[k] = (code >> 6) > k;
    endfunction

    // Clock at 50 MHz, rising edges at PERIOD/2 + k PERIOD
    always #(PERIOD / 2) CLK = ~CLK;

    // Rule: take CODE on a rising edge with LOAD, code 64 while RST_N is low
    always @(posedge CLK or negedge RST_N)
        if (!RST_N)
            expected <= 64;
        else if (LOAD)
            expected <= CODE;

    // Compare both netlists with the rule between edges
    task automatic check_outputs(input string name, input logic [6:0] therm, input logic [5:0] bin);
        checks++;
        if (therm !== thermometer(expected) || bin !== expected[5:0])
            fail($sformatf("%s THERM %b BIN %b, code %0d wants %b %b", name, therm, bin, expected,
                thermometer(expected), expected[5:0]));
    endtask

    always @(negedge CLK) begin
        check_outputs("rtl", therm_rtl, bin_rtl);
        check_outputs("routed", therm_routed, bin_routed);
    end

    // Allow one change per line in a window after an edge that loads, or after a reset
    task automatic note_change(input integer netlist, input integer line);
        real edge_time, window_start;
        string name;
        name = $sformatf("%s line %0d", netlist ? "routed" : "rtl", line);
        edge_time = $floor(($realtime - PERIOD / 2) / PERIOD) * PERIOD + PERIOD / 2;
        checks++;
        if ($realtime >= reset_time && $realtime - reset_time <= WINDOW) begin
            window_start = reset_time;
        end else begin
            window_start = edge_time;
            if ($realtime - edge_time > WINDOW)
                fail($sformatf("%s changed %.3f ns after an edge", name, $realtime - edge_time));
            else if (LOAD !== 1'b1)
                fail($sformatf("%s changed on an edge without LOAD", name));
        end
        if (last_change[netlist][line] >= window_start)
            fail($sformatf("%s changed twice after one edge", name));
        last_change[netlist][line] = $realtime;
    endtask

    for (genvar line = 0; line < 13; line++) begin : watch
        always @(outputs_rtl[line]) note_change(0, line);
        always @(outputs_routed[line]) note_change(1, line);
    end

    initial
        for (int netlist = 0; netlist < 2; netlist++)
            for (int line = 0; line < 13; line++)
                last_change[netlist][line] = -1.0;

    // Stimulus, changed on falling edges only
    task automatic load_code(input integer code);
        @(negedge CLK);
        CODE = code;
        LOAD = 1'b1;
    endtask

    task automatic idle(input integer cycles);
        repeat (cycles) begin
            @(negedge CLK);
            LOAD = 1'b0;
            CODE = $random(seed);
        end
    endtask

    // Ramp one supply in steps of 100 ns
    task automatic ramp_dvdd(input real target, input real duration);
        real start;
        integer steps;
        start = DVDD;
        steps = $rtoi(duration / 100.0);
        for (int k = 1; k <= steps; k++) begin
            #100.0;
            DVDD = start + (target - start) * k / steps;
        end
    endtask

    task automatic ramp_supplies(input real duration);
        integer steps;
        steps = $rtoi(duration / 100.0);
        for (int k = 1; k <= steps; k++) begin
            #100.0;
            AVDD = AVDD_NOMINAL * k / steps;
            DVDD = DVDD_NOMINAL * k / steps;
        end
    endtask

    // Compare VOUT with its code's level
    task automatic check_level(input integer code);
        real lsb, error_lsb;
        lsb = VREFIN / 512.0;
        error_lsb = (VOUT - code * lsb) / lsb;
        checks++;
        if (error_lsb > worst_level_lsb || -error_lsb > worst_level_lsb)
            worst_level_lsb = error_lsb < 0.0 ? -error_lsb : error_lsb;
        if (error_lsb > TOLERANCE_LSB || error_lsb < -TOLERANCE_LSB)
            fail($sformatf("VOUT %.5f V is %.3f LSB from code %0d", VOUT, error_lsb, code));
    endtask

    task automatic settle_and_check(input integer code);
        load_code(code);
        idle(SETTLE_CYCLES);
        check_level(code);
    endtask

    // Assert RST_N between edges, hold it while loads are offered, release it on a falling edge
    task automatic reset_pulse(input integer cycles);
        @(posedge CLK);
        #(PERIOD / 3);
        reset_time = $realtime;
        RST_N = 1'b0;
        repeat (cycles) begin
            @(negedge CLK);
            LOAD = 1'b1;
            CODE = $random(seed);
        end
        @(negedge CLK);
        LOAD = 1'b0;
        RST_N = 1'b1;
    endtask

    integer order [0:511];
    integer level_codes [$];
    integer errors_before;

    initial begin
        // Power up with RST_N low, asserted after time 0 so that the RTL sees its edge
        $display("decoder_tb: power up with RST_N low, seed %0d", SEED);
        #(reset_time);
        RST_N = 1'b0;
        ramp_supplies(10000.0);
        idle(100);
        @(negedge CLK);
        RST_N = 1'b1;
        idle(SETTLE_CYCLES);
        check_level(64);

        // Load every code back to back in a seeded order
        $display("decoder_tb: every code, back-to-back loads");
        for (int k = 0; k < 512; k++)
            order[k] = k;
        for (int k = 511; k > 0; k--) begin
            int other, held;
            other = {$random(seed)} % (k + 1);
            held = order[k];
            order[k] = order[other];
            order[other] = held;
        end
        for (int k = 0; k < 512; k++)
            load_code(order[k]);

        // Hold LOAD low while CODE moves
        $display("decoder_tb: LOAD held low");
        idle(300);

        // Loads and idle cycles at random
        $display("decoder_tb: random loads");
        repeat (3000) begin
            @(negedge CLK);
            LOAD = $random(seed);
            CODE = $random(seed);
        end

        // Settled levels: the written sequence of the function bench and seeded codes
        $display("decoder_tb: settled levels");
        level_codes = '{64, 511, 255, 256, 65, 66, 68, 72, 80, 96, 128, 192, 320};
        repeat (24)
            level_codes.push_back(64 + {$random(seed)} % 448);
        foreach (level_codes[k])
            settle_and_check(level_codes[k]);

        // Reset in the middle, with loads offered while it is held
        $display("decoder_tb: reset in the middle");
        load_code(400);
        idle(5);
        reset_pulse(4);
        idle(SETTLE_CYCLES);
        check_level(64);

        // Lost code: DVDD at 0 V for 100 us with RST_N high must raise an error
        $display("decoder_tb: lost code");
        settle_and_check(300);
        errors_before = model.errors;
        checks++;
        if (errors_before != 0)
            fail($sformatf("model counted %0d errors before the lost code", errors_before));
        ramp_dvdd(0.0, 1000.0);
        #100000.0;
        ramp_dvdd(DVDD_NOMINAL, 1000.0);
        idle(SETTLE_CYCLES);
        checks++;
        if (model.errors != errors_before + 1)
            fail($sformatf("model counted %0d errors for the lost code, 1 expected", model.errors - errors_before));

        // A reset restores the code
        reset_pulse(2);
        idle(SETTLE_CYCLES);
        check_level(64);
        settle_and_check(200);

        // Missing reset in the second model, no other error in the first
        checks++;
        if (model_no_reset.errors < 1)
            fail("model without a reset raised no error");
        checks++;
        if (model.errors != 1)
            fail($sformatf("model counted %0d errors in all, 1 expected", model.errors));

        $display("decoder_tb: worst level error %.4f LSB", worst_level_lsb);
        $display("decoder_tb: checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
