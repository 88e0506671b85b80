// Sequencer testbench

`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD = 100.0;
    localparam real VREFL = 0.4;
    localparam real VREFH = 1.4;
    localparam real LSB = (VREFH - VREFL) / 256.0;
    localparam real TOLERANCE = 0.001 * LSB;
    localparam integer MAX_CONVERSIONS = 300;

    logic       CLK = 1'b0;
    logic       RSTN = 1'b0;
    logic [7:0] DIN = 8'd0;
    logic       BIT, RST, TRK, DONE;
    real        VOUT;

    sequencer dut (
        .CLK(CLK), .RSTN(RSTN), .DIN(DIN),
        .BIT(BIT), .RST(RST), .TRK(TRK), .DONE(DONE)
    );

    inistep_model model (
        .CLK(CLK), .BIT(BIT), .RST(RST), .TRK(TRK),
        .OST(5'd0), .RAT(4'd0), .VOUT(VOUT)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // Track the expected state
    integer codes [0:MAX_CONVERSIONS];
    integer total;
    integer conversion = -1;
    integer cycle = 8;
    integer first = 0;
    logic   running = 1'b0;
    integer failures = 0;
    integer pulses = 0;
    integer expected_pulses = 0;
    realtime last_rise = 0.0;
    realtime last_fall = 0.0;
    realtime done_rise = 0.0;

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL t=%0.1f ns conversion %0d cycle %0d: %s", $realtime, conversion, cycle, message);
    endtask

    function automatic real ideal(input integer code);
        return VREFL + code * LSB;
    endfunction

    // Advance the cycle count
    always @(posedge CLK) begin
        last_rise = $realtime;
        if (running) begin
            if (cycle == 8) begin
                cycle = 0;
                conversion = conversion + 1;
                if (conversion > first)
                    expected_pulses = expected_pulses + 1;
            end else begin
                cycle = cycle + 1;
            end
        end
    end

    always @(negedge CLK)
        last_fall = $realtime;

    // Present each code only around its capture edge
    // DIN carries the complement for the rest of the conversion, so a capture on
    // any other edge shifts out the wrong bits.
    always @(negedge CLK) begin
        #5;
        if (running && cycle == 8)
            DIN = codes[conversion + 1];
    end

    always @(posedge CLK) begin
        #5;
        if (running && cycle == 0)
            DIN = ~codes[conversion];
    end

    // Check phase 1
    always @(posedge CLK) begin
        #(PERIOD / 4);
        if (running) begin
            if (RST !== (cycle == 0))
                fail($sformatf("RST is %b in phase 1", RST));
            if (cycle == 0 && BIT !== 1'b0)
                fail($sformatf("BIT is %b in the reset cycle", BIT));
            if (cycle > 0 && BIT !== codes[conversion][cycle - 1])
                fail($sformatf("BIT is %b, code %0d has bit %0d = %b", BIT,
                               codes[conversion], cycle - 1, codes[conversion][cycle - 1]));
            if (TRK !== (cycle == 8))
                fail($sformatf("TRK is %b in phase 1", TRK));
            if (DONE !== (cycle == 0 && conversion > first))
                fail($sformatf("DONE is %b in phase 1", DONE));
            if (cycle < 8 && conversion > first) begin
                if (!(VOUT - ideal(codes[conversion - 1]) <= TOLERANCE
                      && ideal(codes[conversion - 1]) - VOUT <= TOLERANCE))
                    fail($sformatf("VOUT is %.6f V, code %0d should give %.6f V",
                                   VOUT, codes[conversion - 1], ideal(codes[conversion - 1])));
            end
        end else if (TRK !== 1'b0 || DONE !== 1'b0) begin
            fail($sformatf("TRK is %b and DONE is %b in reset", TRK, DONE));
        end
    end

    // Check phase 2
    always @(negedge CLK) begin
        #(PERIOD / 4);
        if (running) begin
            if (TRK !== (cycle == 8 && conversion >= first))
                fail($sformatf("TRK is %b in phase 2", TRK));
            if (DONE !== (cycle == 0 && conversion > first))
                fail($sformatf("DONE is %b in phase 2", DONE));
        end
    end

    // Check the launch edges
    always @(BIT or RST) begin
        if (running && RSTN === 1'b1 && $realtime != last_fall)
            fail($sformatf("BIT or RST changed %0.1f ns after a falling edge", $realtime - last_fall));
    end

    always @(TRK or DONE) begin
        if (running && RSTN === 1'b1 && $realtime != last_rise)
            fail($sformatf("TRK or DONE changed %0.1f ns after a rising edge", $realtime - last_rise));
    end

    // Measure each DONE pulse
    always @(posedge DONE) begin
        pulses = pulses + 1;
        done_rise = $realtime;
    end

    always @(negedge DONE) begin
        if (running && $realtime - done_rise != PERIOD)
            fail($sformatf("DONE was high for %0.1f ns", $realtime - done_rise));
    end

    // Reset and release between clock edges
    task automatic hold_reset(input integer cycles);
        @(negedge CLK);
        #10;
        RSTN = 1'b0;
        running = 1'b0;
        repeat (cycles) @(negedge CLK);
        #10;
        cycle = 8;
        first = conversion + 1;
        DIN = codes[first];
        running = 1'b1;
        RSTN = 1'b1;
    endtask

    task automatic add(input integer code);
        codes[total] = code;
        total = total + 1;
    endtask

    integer code, abort;

    initial begin
        // Queue every code, then distant neighbours
        total = 0;
        for (code = 0; code < 256; code = code + 1)
            add(code);
        add(255); add(0); add(170); add(85); add(0); add(255);
        add(128); add(127); add(1); add(254);

        // Cut one conversion short with a reset
        abort = total;
        add(170);
        add(85); add(170); add(0); add(255);

        // Give the final capture edge a code, which is never converted
        codes[total] = 0;

        // Run to the abort
        $display("converting %0d codes, then resetting in conversion %0d", abort, abort);
        hold_reset(2);
        repeat (abort * 9 + 5) @(posedge CLK);
        $display("converted %0d codes with %0d failures", conversion, failures);

        // Run to the end
        hold_reset(3);
        repeat ((total - first) * 9 + 1) @(posedge CLK);
        #(PERIOD / 2);
        running = 1'b0;

        // Count the DONE pulses
        if (pulses !== expected_pulses) begin
            failures = failures + 1;
            $display("FAIL DONE pulsed %0d times in %0d conversions", pulses, expected_pulses);
        end
        $display("converted %0d codes", total);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
