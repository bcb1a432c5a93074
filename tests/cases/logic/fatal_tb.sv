// Stops with $fatal before printing its figure
module fatal_tb;
    initial begin
        $display("checks = 5");
        #10 $fatal(1, "stuck");
        $display("failures = 0");
    end
endmodule
