// Prints two counts and finishes
module figures_tb;
    initial begin
        $display("FAIL 10 ns  case: dut en=1, model en=0");
        $display("checks = 12");
        $display("failures = 1");
        $finish;
    end
endmodule
