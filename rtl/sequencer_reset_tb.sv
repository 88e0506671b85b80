// Sequencer reset test

`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real PERIOD = 100.0;

    logic       CLK = 1'bx;
    logic       RSTN = 1'bx;
    logic [7:0] DIN = 8'bx;
    logic       BIT, RST, TRK, DONE;

    sequencer dut (
        .CLK(CLK), .RSTN(RSTN), .DIN(DIN),
        .BIT(BIT), .RST(RST), .TRK(TRK), .DONE(DONE)
    );

    string      names [0:3] = '{"DONE", "TRK", "RST", "BIT"};
    logic [3:0] unknown = 4'b0000;
    integer     samples = 0;

    // Record the outputs that are X or Z
    task automatic sample(input string when);
        logic [3:0] outputs;
        outputs = {BIT, RST, TRK, DONE};
        samples = samples + 1;
        for (int index = 0; index < 4; index = index + 1) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknown[index] = 1'b1;
                $display("UNKNOWN t=%0.1f ns %s: %s is %b", $realtime, when, names[index], outputs[index]);
            end
        end
    endtask

    task automatic toggle(input integer cycles);
        repeat (cycles) begin
            #(PERIOD / 2) CLK = 1'b1;
            #(PERIOD / 2) CLK = 1'b0;
        end
    endtask

    initial begin
        // Hold every input at X, then clock X data
        $display("driving X on every input");
        #(PERIOD);
        CLK = 1'b0;
        toggle(3);
        $display("outputs with X inputs: BIT %b RST %b TRK %b DONE %b", BIT, RST, TRK, DONE);

        // Assert reset with known inputs
        DIN = 8'hA5;
        #(PERIOD / 4) RSTN = 1'b0;
        #1 sample("just after RSTN fell");
        #(PERIOD / 4 - 1) sample("in reset, clock low");
        toggle(2);
        #(PERIOD / 4) sample("in reset, after two clocks");

        // Release and sample each phase for two conversions
        RSTN = 1'b1;
        #1 sample("just after RSTN rose");
        #(PERIOD / 4 - 1);
        repeat (18) begin
            #(PERIOD / 4) CLK = 1'b1;
            #(PERIOD / 4) sample("phase 1");
            #(PERIOD / 4) CLK = 1'b0;
            #(PERIOD / 4) sample("phase 2");
        end

        $display("sampled the outputs %0d times after reset", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
