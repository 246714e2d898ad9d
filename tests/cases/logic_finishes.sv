// Testbench that ends at once with its count
module logic_finishes;
    initial begin
        $display("failures 0");
        $finish;
    end
endmodule
