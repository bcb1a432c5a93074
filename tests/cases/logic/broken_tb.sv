// Does not compile
module broken_tb;
    initial begin
        $display("failures = 0")
    end
endmodule
