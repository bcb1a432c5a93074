// Self-checking testbench for test_entry against test_entry_model, for the RTL and the gate netlist
`timescale 1ns / 1ps

module test_entry_tb;

    localparam logic [15:0] KEY = 16'hB62D;
    localparam int SEED = 1307;

    // 10 MHz sclk, with sdi launched 25 ns ahead of each rising edge
    localparam time HALF_PERIOD = 50;
    localparam time SETUP = 25;
    localparam time SETTLE = 20;

    logic       sclk;
    logic       cs_n;
    logic       sdi;
    logic       rst_n;
    logic       en;
    logic       pre;
    logic [3:0] sel;
    logic       vsense;
    logic       range;
    logic       model_en;
    logic       model_pre;
    logic [3:0] model_sel;
    logic       model_vsense;
    logic       model_range;

    test_entry dut (
        .sclk(sclk), .cs_n(cs_n), .sdi(sdi), .rst_n(rst_n),
        .en(en), .pre(pre), .sel(sel), .vsense(vsense), .range(range)
    );

    test_entry_model #(.KEY(KEY)) model (
        .sclk(sclk), .cs_n(cs_n), .sdi(sdi), .rst_n(rst_n),
        .en(model_en), .pre(model_pre), .sel(model_sel), .vsense(model_vsense), .range(model_range)
    );

    int         failures = 0;
    int         checks = 0;
    int         seed = SEED;
    string      step = "start";
    bit         checking = 1'b0;
    logic [7:0] expected = '0;

    // output vectors, packed as {en, pre, sel, vsense, range}
    function automatic string describe(logic [7:0] state);
        return $sformatf("en=%b pre=%b sel=%b vsense=%b range=%b",
                         state[7], state[6], state[5:2], state[1], state[0]);
    endfunction

    // state at the 24th bit of a matching frame
    function automatic logic [7:0] loaded(logic [7:0] command_byte);
        logic voltage;
        voltage = command_byte[7] & command_byte[3];
        return {command_byte[7] & ~voltage, ~voltage, 4'b0001 << command_byte[1:0], voltage, command_byte[2]};
    endfunction

    function automatic logic [7:0] command(logic enable, logic sense, logic high_range, logic [1:0] channel);
        return {enable, 3'b000, sense, high_range, channel};
    endfunction

    task automatic fail(string what);
        failures++;
        $display("FAIL %t  %s: %s", $time, step, what);
    endtask

    // DUT against model, en only with exactly one channel and never with vsense
    task automatic compare();
        logic [7:0] actual;
        logic [7:0] reference;
        actual    = {en, pre, sel, vsense, range};
        reference = {model_en, model_pre, model_sel, model_vsense, model_range};
        checks++;
        if (actual !== reference)
            fail($sformatf("dut %s, model %s", describe(actual), describe(reference)));
        if (en !== 1'b0 && ($isunknown(sel) || $countones(sel) != 1))
            fail($sformatf("en=%b with sel=%b", en, sel));
        if (en !== 1'b0 && vsense !== 1'b0)
            fail($sformatf("en=%b with vsense=%b", en, vsense));
    endtask

    // DUT against the value the case itself predicts
    task automatic expect_state(string what);
        logic [7:0] actual;
        actual = {en, pre, sel, vsense, range};
        checks++;
        if (actual !== expected)
            fail($sformatf("%s: dut %s, expected %s", what, describe(actual), describe(expected)));
    endtask

    always @(sclk or cs_n or rst_n) begin
        if (checking) fork
            begin
                #SETTLE compare();
            end
        join_none
    end

    // serial port
    task automatic clock_bit(logic value);
        sdi = value;
        #SETUP sclk = 1'b1;
        #HALF_PERIOD sclk = 1'b0;
        #(HALF_PERIOD - SETUP);
    endtask

    task automatic clock_bits(logic [23:0] bits, int first, int last);
        for (int i = first; i <= last; i++) clock_bit(bits[23 - i]);
    endtask

    task automatic clock_random(int count);
        for (int i = 0; i < count; i++) begin
            clock_bit($random(seed) & 1);
            expect_state("extra clock");
        end
    endtask

    task automatic select();
        cs_n = 1'b0;
        #HALF_PERIOD;
    endtask

    task automatic deselect();
        #SETUP cs_n = 1'b1;
        #HALF_PERIOD;
    endtask

    task automatic pulse_reset();
        rst_n = 1'b0;
        #HALF_PERIOD;
        expected = '0;
        expect_state("rst_n low");
        rst_n = 1'b1;
        #HALF_PERIOD;
        expect_state("rst_n released");
    endtask

    // whole frames, checked before and after cs_n rises
    task automatic good_frame(logic [7:0] command_byte);
        select();
        clock_bits({KEY, command_byte}, 0, 23);
        expected = loaded(command_byte);
        expect_state("24th bit");
        deselect();
        expected[6] = 1'b0;
        expect_state("cs_n high");
    endtask

    task automatic wrong_frame(logic [15:0] key, logic [7:0] command_byte);
        select();
        clock_bits({key, command_byte}, 0, 23);
        expected = '0;
        expect_state("wrong key");
        deselect();
        expect_state("cs_n high");
    endtask

    // a tester may keep the clock running, even through a second valid frame
    task automatic frame_then_clocks(logic [7:0] command_byte, logic [7:0] second_byte);
        logic [23:0] bits;
        select();
        clock_bits({KEY, command_byte}, 0, 23);
        expected = loaded(command_byte);
        expect_state("24th bit");
        clock_random(24);
        bits = {KEY, second_byte};
        for (int i = 0; i < 24; i++) begin
            clock_bit(bits[23 - i]);
            expect_state("extra clock");
        end
        clock_random(24);
        deselect();
        expected[6] = 1'b0;
        expect_state("pre after cs_n high");
    endtask

    initial begin
        logic [23:0] bits;

        $timeformat(-9, 0, " ns", 10);
        sclk  = 1'b0;
        cs_n  = 1'b1;
        sdi   = 1'b0;
        rst_n = 1'b1;
        #HALF_PERIOD;
        checking = 1'b1;

        step = "power-up reset";
        pulse_reset();

        // every channel as a current frame, then as a voltage frame, then off with the vsense bit set
        step = "channel 0 current"; good_frame(command(1, 0, 0, 0));
        step = "channel 1 current"; good_frame(command(1, 0, 1, 1));
        step = "channel 2 current"; good_frame(command(1, 0, 1, 2));
        step = "channel 3 current"; good_frame(command(1, 0, 0, 3));
        step = "channel 0 voltage"; good_frame(command(1, 1, 1, 0));
        step = "channel 0 off";     good_frame(command(0, 1, 0, 0));
        step = "channel 1 voltage"; good_frame(command(1, 1, 0, 1));
        step = "channel 1 off";     good_frame(command(0, 1, 1, 1));
        step = "channel 2 voltage"; good_frame(command(1, 1, 0, 2));
        step = "channel 2 off";     good_frame(command(0, 1, 0, 2));
        step = "channel 3 voltage"; good_frame(command(1, 1, 1, 3));
        step = "channel 3 off";     good_frame(command(0, 0, 1, 3));

        step = "current after voltage";
        good_frame(command(1, 1, 1, 2));
        good_frame(command(1, 0, 1, 2));
        step = "voltage after current";
        good_frame(command(1, 1, 0, 0));
        step = "voltage after voltage";
        good_frame(command(1, 1, 1, 1));

        step = "wrong key after a current frame";
        good_frame(command(1, 0, 1, 3));
        wrong_frame(~KEY, command(1, 1, 0, 1));
        step = "wrong key after a voltage frame";
        good_frame(command(1, 1, 1, 3));
        wrong_frame(~KEY, command(1, 0, 0, 1));

        // a 15-bit compare passes one of these, and each odd bit is tried after a voltage frame
        for (int position = 15; position >= 0; position--) begin
            step = $sformatf("key bit %0d wrong", position);
            good_frame(command(1, position[0], position[1], position[3:2]));
            wrong_frame(KEY ^ (16'd1 << position), command(1, ~position[0], ~position[1], ~position[3:2]));
        end

        step = "short frame";
        good_frame(command(1, 0, 1, 1));
        select();
        clock_bits({KEY, command(1, 1, 0, 2)}, 0, 12);
        #(10 * HALF_PERIOD);
        expect_state("clock stopped after 13 bits");
        deselect();
        expect_state("cs_n high after 13 bits");
        good_frame(command(1, 1, 1, 0));

        step = "frame one bit short";
        select();
        clock_bits({KEY, command(1, 0, 0, 3)}, 0, 22);
        deselect();
        expect_state("cs_n high after 23 bits");
        good_frame(command(1, 0, 0, 2));

        step = "clocks with cs_n high";
        clock_bits({KEY, command(1, 0, 1, 1)}, 0, 23);
        expect_state("24 clocks with cs_n high");
        good_frame(command(1, 0, 0, 3));

        step = "clocks after the 24th bit";
        frame_then_clocks(command(1, 0, 1, 0), command(0, 0, 0, 2));
        step = "clocks after a voltage frame";
        frame_then_clocks(command(1, 1, 0, 1), command(1, 0, 1, 3));

        step = "reset in mid-frame";
        good_frame(command(1, 1, 1, 2));
        bits = {KEY, command(1, 0, 1, 1)};
        select();
        clock_bits(bits, 0, 9);
        pulse_reset();
        clock_bits(bits, 10, 23);
        expect_state("rest of the frame after reset");
        deselect();
        expect_state("cs_n high after reset");
        good_frame(command(1, 0, 1, 1));

        step = "reset while pre is high";
        select();
        clock_bits({KEY, command(1, 0, 0, 3)}, 0, 23);
        expected = loaded(command(1, 0, 0, 3));
        expect_state("24th bit");
        pulse_reset();
        deselect();
        expect_state("cs_n high after reset");
        good_frame(command(1, 0, 0, 0));

        step = "reset in a voltage frame";
        select();
        clock_bits({KEY, command(1, 1, 1, 2)}, 0, 23);
        expected = loaded(command(1, 1, 1, 2));
        expect_state("24th bit");
        pulse_reset();
        deselect();
        expect_state("cs_n high after reset");
        good_frame(command(1, 0, 1, 2));

        step = "end";
        #(4 * HALF_PERIOD);
        checking = 1'b0;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // limit by simulated time, so a stuck case ends without a figure
    initial begin
        #5_000_000;
        $fatal(1, "test_entry_tb did not finish");
    end

endmodule
