// The keyed test entry of the JURA-PROBE port takes a 24-bit frame (16-bit key, then the command
// byte {en, 0, 0, 0, vsense, range, ch[1:0]}) MSB first while cs_n is low, commits it on the 24th
// bit and ignores later clocks until cs_n rises, which clears the bit count and drops pre. A
// matching key loads the command and raises pre, but a voltage frame (en and vsense both set)
// drives vsense high and en low and leaves pre low. We load sel and range from a voltage frame
// all the same, because the analog side gates the port by en. Any other key turns the port off,
// clears vsense and returns it to the high range.

module test_entry #(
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

    localparam int FRAME_BITS = 24;

    // cs_n high clears the frame state without a clock edge
    logic frame_clear_n;
    assign frame_clear_n = rst_n & ~cs_n;

    logic [4:0]  count;
    logic [22:0] shift;
    logic        last_bit;
    logic [23:0] frame;
    logic        key_match;
    logic        voltage_frame;

    assign last_bit      = (count == 5'(FRAME_BITS - 1));
    assign frame         = {shift, sdi};
    assign key_match     = (frame[23:8] == KEY);
    assign voltage_frame = frame[7] & frame[3];

    // bit count, held at 24 once the frame is in
    always_ff @(posedge sclk or negedge frame_clear_n) begin
        if (!frame_clear_n) begin
            count <= '0;
        end else if (count != 5'(FRAME_BITS)) begin
            count <= count + 5'd1;
        end
    end

    always_ff @(posedge sclk or negedge frame_clear_n) begin
        if (!frame_clear_n) begin
            shift <= '0;
        end else if (count != 5'(FRAME_BITS)) begin
            shift <= {shift[21:0], sdi};
        end
    end

    // precharge window, from the commit until cs_n rises
    always_ff @(posedge sclk or negedge frame_clear_n) begin
        if (!frame_clear_n) begin
            pre <= 1'b0;
        end else if (last_bit && key_match && !voltage_frame) begin
            pre <= 1'b1;
        end
    end

    // command registers
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            en     <= 1'b0;
            sel    <= '0;
            vsense <= 1'b0;
            range  <= 1'b0;
        end else if (last_bit) begin
            if (key_match) begin
                en     <= frame[7] & ~voltage_frame;
                sel    <= 4'b0001 << frame[1:0];
                vsense <= voltage_frame;
                range  <= frame[2];
            end else begin
                en     <= 1'b0;
                sel    <= '0;
                vsense <= 1'b0;
                range  <= 1'b0;
            end
        end
    end

endmodule
