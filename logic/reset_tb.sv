// Reset test for test_entry: counts unknown outputs after rst_n with unknown and toggling inputs
`timescale 1ns / 1ps

module reset_tb;

    localparam logic [15:0] KEY = 16'hB62D;
    localparam int SEED = 2113;
    localparam time HALF_PERIOD = 50;
    localparam time SETUP = 25;

    logic       sclk;
    logic       cs_n;
    logic       sdi;
    logic       rst_n;
    logic       en;
    logic       pre;
    logic [3:0] sel;
    logic       vsense;
    logic       range;

    test_entry dut (
        .sclk(sclk), .cs_n(cs_n), .sdi(sdi), .rst_n(rst_n),
        .en(en), .pre(pre), .sel(sel), .vsense(vsense), .range(range)
    );

    int unknown = 0;
    int instants = 0;
    int seed = SEED;

    // X and Z both count, bit by bit
    task automatic count_unknown(string instant);
        logic [7:0] outputs;
        outputs = {en, pre, sel, vsense, range};
        instants++;
        for (int i = 0; i < 8; i++)
            if ($isunknown(outputs[i])) unknown++;
        if ($isunknown(outputs))
            $display("UNKNOWN %t  %s: en=%b pre=%b sel=%b vsense=%b range=%b",
                     $time, instant, en, pre, sel, vsense, range);
    endtask

    task automatic clock_bit(logic value);
        sdi = value;
        #SETUP sclk = 1'b1;
        #HALF_PERIOD sclk = 1'b0;
        #(HALF_PERIOD - SETUP);
    endtask

    task automatic reset_unknown(string name);
        rst_n = 1'b0;
        sclk  = 1'bx;
        cs_n  = 1'bx;
        sdi   = 1'bx;
        #(4 * HALF_PERIOD);
        count_unknown(name);
    endtask

    task automatic send_frame(logic [23:0] frame_bits, string name);
        cs_n = 1'b0;
        #HALF_PERIOD;
        for (int i = 0; i < 24; i++) clock_bit(frame_bits[23 - i]);
        count_unknown(name);
        #SETUP cs_n = 1'b1;
        #HALF_PERIOD;
        count_unknown({"cs_n high after the ", name});
    endtask

    initial begin
        logic [23:0] bits;
        logic [23:0] voltage_bits;

        $timeformat(-9, 0, " ns", 10);

        // reset held, every other input unknown
        reset_unknown("rst_n low, inputs unknown");

        // reset held through a current frame, a voltage frame and random bits, some of them unknown
        sclk = 1'b0;
        cs_n = 1'b0;
        #HALF_PERIOD;
        bits = {KEY, 8'b1000_0110};
        voltage_bits = {KEY, 8'b1000_1101};
        for (int i = 0; i < 24; i++) clock_bit(bits[23 - i]);
        #SETUP cs_n = 1'b1;
        #HALF_PERIOD;
        cs_n = 1'b0;
        #HALF_PERIOD;
        for (int i = 0; i < 24; i++) clock_bit(voltage_bits[23 - i]);
        for (int i = 0; i < 16; i++) clock_bit(i % 5 == 2 ? 1'bx : $random(seed) & 1);
        cs_n = 1'bx;
        clock_bit(1'bx);
        cs_n = 1'b1;
        for (int i = 0; i < 4; i++) clock_bit($random(seed) & 1);
        count_unknown("rst_n low, inputs toggling");

        // release with known inputs
        sdi = 1'b0;
        #HALF_PERIOD;
        rst_n = 1'b1;
        #HALF_PERIOD;
        count_unknown("rst_n released");

        for (int i = 0; i < 8; i++) clock_bit($random(seed) & 1);
        count_unknown("clocks with cs_n high");

        cs_n = 1'b0;
        #HALF_PERIOD;
        for (int i = 0; i < 12; i++) clock_bit($random(seed) & 1);
        count_unknown("12-bit frame");
        #SETUP cs_n = 1'b1;
        #HALF_PERIOD;

        send_frame(bits, "first frame");
        send_frame(voltage_bits, "voltage frame");

        // reset again out of the voltage frame, every other input unknown
        reset_unknown("rst_n low after the voltage frame");

        sclk = 1'b0;
        cs_n = 1'b1;
        sdi  = 1'b0;
        #HALF_PERIOD;
        rst_n = 1'b1;
        #HALF_PERIOD;
        count_unknown("rst_n released after the voltage frame");

        $display("instants = %0d", instants);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    initial begin
        #1_000_000;
        $fatal(1, "reset_tb did not finish");
    end

endmodule
