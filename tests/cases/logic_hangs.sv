// Testbench that never ends
module logic_hangs;
    logic clk = 1'b0;
    always #1 clk = ~clk;
endmodule
