// Behavioural reference for the test-entry controller, used by the testbench
`timescale 1ns / 1ps

module test_entry_model #(
    parameter logic [15:0] KEY = 16'hB62D
) (
    input  logic       sclk,
    input  logic       cs_n,
    input  logic       sdi,
    input  logic       rst_n,
    output logic       en,
    output logic       pre,
    output logic [3:0] sel,
    output logic       vsense,
    output logic       range
);

    int          received;
    logic [23:0] frame;

    task automatic commit();
        if (frame[23:8] !== KEY) begin
            en     = 1'b0;
            sel    = 4'b0000;
            vsense = 1'b0;
            range  = 1'b0;
            return;
        end

        range = frame[2];
        case (frame[1:0])
            2'd0: sel = 4'b0001;
            2'd1: sel = 4'b0010;
            2'd2: sel = 4'b0100;
            2'd3: sel = 4'b1000;
        endcase

        // voltage frame, no precharge
        if (frame[7] && frame[3]) begin
            en     = 1'b0;
            vsense = 1'b1;
            return;
        end

        en     = frame[7];
        vsense = 1'b0;
        pre    = 1'b1;
    endtask

    always @(negedge rst_n) begin
        received = 0;
        frame    = '0;
        en       = 1'b0;
        pre      = 1'b0;
        sel      = 4'b0000;
        vsense   = 1'b0;
        range    = 1'b0;
    end

    always @(posedge cs_n) begin
        received = 0;
        pre      = 1'b0;
    end

    // bits beyond the 24th are dropped until the next frame
    always @(posedge sclk) begin
        if (rst_n === 1'b1 && cs_n === 1'b0 && received < 24) begin
            frame    = {frame[22:0], sdi};
            received = received + 1;
            if (received == 24) commit();
        end
    end

endmodule
