`timescale 1ns/1ps
// Runlad real-number model

module runlad_model #(parameter string CORNER = "tt", parameter real TSTEP = 10.0) (
    input real AVDD, input real DVDD, input real VREFIN,
    input logic CLK, input logic LOAD, input logic RST_N, input logic [8:0] CODE,
    output real VOUT);

    // Supply thresholds of the circuit
    localparam real DVDD_LEGS = 0.8;
    localparam real DVDD_KEEP = 0.5;
    localparam real AVDD_LOW = 2.9;
    localparam real VREF_NOMINAL = 1.2;
    localparam real UNSET = -1.0e30;
    localparam int QUEUE = 16;

    integer errors;
    integer warnings;

    // Corner parameters, index 0 rising and 1 falling
    real base [0:7];
    real weight [0:7][0:5];
    real gain_error, offset, floor_level;
    real delay [0:1];
    real slew [0:1];
    real linear [0:1];
    real tau_fast [0:1];
    real tau_slow [0:1];

    `include "runlad_params.svh"

    // Code path
    logic [6:0] therm;
    logic [5:0] bin;

    decoder code_path (.CLK(CLK), .LOAD(LOAD), .RST_N(RST_N), .CODE(CODE), .THERM(therm), .BIN(bin));

    // Output state
    bit ready;
    bit code_valid;
    bit avdd_low;
    bit invalid_reported;
    real wanted;
    real pushed;
    real segment_start, segment_from, segment_to;
    real change_time [0:QUEUE-1];
    real change_level [0:QUEUE-1];
    int head, pending;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Static output of a code
    function automatic real level(input int segments, input logic [5:0] bits);
        real vlad;
        real vout;
        vlad = base[segments];
        for (int b = 0; b < 6; b++)
            if (bits[b]) vlad = vlad + weight[segments][b];
        vlad = vlad * VREFIN / VREF_NOMINAL;
        vout = (1.0 + gain_error) * vlad + offset;
        return vout > floor_level ? vout : floor_level;
    endfunction

    // Output of the present step
    function automatic real trajectory(input real t);
        real height, elapsed, rate, slewing, start, slope, after, apart, fast, rest;
        int d;
        d = segment_to >= segment_from ? 0 : 1;
        height = magnitude(segment_to - segment_from);
        elapsed = t > segment_start ? t - segment_start : 0.0;
        rate = slew[d] * 1.0e-3;

        // Slew down to Vlin, then settle with the slew rate as the starting slope
        if (height > linear[d]) begin
            slewing = (height - linear[d]) / rate;
            start = linear[d];
            slope = rate;
        end else begin
            slewing = 0.0;
            start = height;
            slope = 0.0;
        end
        if (elapsed < slewing) begin
            rest = height - rate * elapsed;
        end else begin
            after = elapsed - slewing;
            apart = 1.0 / tau_fast[d] - 1.0 / tau_slow[d];
            if (magnitude(apart) <= 1.0e-9 / tau_slow[d]) begin
                rest = (start + (start / tau_slow[d] - slope) * after) * $exp(-after / tau_slow[d]);
            end else begin
                fast = (slope - start / tau_slow[d]) / apart;
                rest = fast * $exp(-after / tau_fast[d]) + (start - fast) * $exp(-after / tau_slow[d]);
            end
        end
        return d == 0 ? segment_to - rest : segment_to + rest;
    endfunction

    // Present target
    function automatic real target();
        int segments;
        if (DVDD < DVDD_LEGS)
            return floor_level;
        if (!code_valid || $isunknown(therm) || $isunknown(bin))
            return level(7, 6'b111111);
        segments = 0;
        for (int j = 0; j < 7; j++)
            if (therm[j]) segments++;
        return level(segments, bin);
    endfunction

    // Start changes past their leg delay
    task automatic advance(input real now);
        real start;
        while (pending > 0 && change_time[head] <= now) begin
            start = change_time[head];
            segment_from = avdd_low ? 0.0 : trajectory(start);
            segment_start = start;
            segment_to = change_level[head];
            head = (head + 1) % QUEUE;
            pending--;
        end
    endtask

    task automatic update();
        real now;
        real start;
        if (ready) begin
            now = $realtime;

            // Hold VOUT at 0 below AVDD_LOW
            if (AVDD < AVDD_LOW && !avdd_low) begin
                avdd_low = 1'b1;
                warnings++;
                $display("runlad_model: warning: at %0.3f ns AVDD is %0.3f V, below %0.1f V, so VOUT is 0", now, AVDD, AVDD_LOW);
            end else if (AVDD >= AVDD_LOW && avdd_low) begin
                avdd_low = 1'b0;
                segment_from = 0.0;
                segment_start = now;
            end

            // Track the code-valid state
            if (DVDD < DVDD_KEEP)
                code_valid = 1'b0;
            else if (RST_N === 1'b0 && DVDD > DVDD_LEGS)
                code_valid = 1'b1;

            // Queue a new target
            wanted = target();
            if (wanted != pushed) begin
                if (pending == QUEUE) begin
                    errors++;
                    $display("runlad_model: error: at %0.3f ns more than %0d changes wait for the leg delay", now, QUEUE);
                end else begin
                    start = now + delay[wanted > pushed ? 0 : 1];
                    if (pending > 0 && start < change_time[(head + pending - 1) % QUEUE])
                        start = change_time[(head + pending - 1) % QUEUE];
                    change_time[(head + pending) % QUEUE] = start;
                    change_level[(head + pending) % QUEUE] = wanted;
                    pending++;
                end
                pushed = wanted;
            end

            advance(now);
            if (avdd_low) begin
                segment_from = 0.0;
                segment_start = now;
                VOUT = 0.0;
            end else begin
                VOUT = trajectory(now);
            end
        end
    endtask

    // Report a lost or unknown code at a TSTEP, not at once, so that a reset given within the first TSTEP is seen first
    task automatic check_code();
        bit up, lost;
        if (ready) begin
            up = DVDD >= DVDD_LEGS && AVDD >= AVDD_LOW;
            lost = !code_valid || $isunknown(therm) || $isunknown(bin);
            if (up && lost && !invalid_reported) begin
                errors++;
                invalid_reported = 1'b1;
                if (!code_valid)
                    $display("runlad_model: error: at %0.3f ns the code is not valid (no reset with DVDD above %0.1f V since time 0 or since DVDD fell below %0.1f V), so VOUT is at full scale",
                        $realtime, DVDD_LEGS, DVDD_KEEP);
                else
                    $display("runlad_model: error: at %0.3f ns THERM %b or BIN %b is unknown, so VOUT is at full scale", $realtime, therm, bin);
            end else if (!lost) begin
                invalid_reported = 1'b0;
            end
        end
    endtask

    // Load and check the corner's parameters
    initial begin
        bit found;
        bit complete;
        errors = 0;
        warnings = 0;
        foreach (base[j]) base[j] = UNSET;
        foreach (weight[j, b]) weight[j][b] = UNSET;
        gain_error = UNSET;
        offset = UNSET;
        floor_level = UNSET;
        for (int d = 0; d < 2; d++) begin
            delay[d] = UNSET;
            slew[d] = UNSET;
            linear[d] = UNSET;
            tau_fast[d] = UNSET;
            tau_slow[d] = UNSET;
        end
        load_parameters(CORNER, found);
        if (!found) begin
            $display("runlad_model: error: runlad_params.svh holds no parameter set for corner \"%s\"", CORNER);
            $fatal(1, "runlad_model: no parameters");
        end
        complete = gain_error != UNSET && offset != UNSET && floor_level != UNSET;
        foreach (base[j]) complete = complete && base[j] != UNSET;
        foreach (weight[j, b]) complete = complete && weight[j][b] != UNSET;
        for (int d = 0; d < 2; d++)
            complete = complete && delay[d] >= 0.0 && slew[d] > 0.0 && linear[d] >= 0.0
                && tau_fast[d] > 0.0 && tau_slow[d] > 0.0;
        if (!complete) begin
            $display("runlad_model: error: the parameter set of corner \"%s\" is incomplete or out of range", CORNER);
            $fatal(1, "runlad_model: no parameters");
        end

        code_valid = 1'b0;
        avdd_low = 1'b0;
        invalid_reported = 1'b0;
        head = 0;
        pending = 0;
        pushed = 0.0;
        segment_start = 0.0;
        segment_from = 0.0;
        segment_to = 0.0;
        VOUT = 0.0;
        ready = 1'b1;
    end

    // Update at each event and every TSTEP
    always @(therm, bin, RST_N, DVDD, AVDD, VREFIN)
        update();

    always #(TSTEP) begin
        update();
        check_code();
    end

endmodule
