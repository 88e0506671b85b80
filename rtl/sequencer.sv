// Inistep conversion sequencer

`timescale 1ns/1ps

module sequencer (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic [7:0] DIN,
    output logic       BIT,
    output logic       RST,
    output logic       TRK,
    output logic       DONE
);

    localparam logic [3:0] LAST_CYCLE = 4'd8;

    logic [3:0] cycle;
    logic [7:0] code;
    logic       primed;

    // Count cycles and shift the code on the rising edge
    // Reset parks the counter in the last cycle, so the first rising edge
    // after RSTN starts a reset cycle.
    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            cycle  <= LAST_CYCLE;
            code   <= 8'd0;
            primed <= 1'b0;
            TRK    <= 1'b0;
            DONE   <= 1'b0;
        end else begin
            if (cycle == LAST_CYCLE) begin
                cycle <= 4'd0;
                code  <= DIN;
            end else begin
                cycle <= cycle + 4'd1;
                code  <= {1'b0, code[7:1]};
            end

            TRK <= (cycle == LAST_CYCLE - 4'd1);

            // Flag a finished conversion, except for the first reset cycle
            DONE   <= (cycle == LAST_CYCLE) && primed;
            primed <= 1'b1;
        end
    end

    // Launch the next phase 1 controls on the falling edge
    always_ff @(negedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            BIT <= 1'b0;
            RST <= 1'b1;
        end else if (cycle == LAST_CYCLE) begin
            BIT <= 1'b0;
            RST <= 1'b1;
        end else begin
            BIT <= code[0];
            RST <= 1'b0;
        end
    end

endmodule
