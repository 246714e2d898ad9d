// Reset test of the sequencer: no output bit may be unknown while rst_n is low or after its release

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD = 100.0;
    localparam int  RESET_PERIODS = 5;
    localparam int  CHECKED_PERIODS = 120;
    localparam int  WIDTH = 6 * 4 + 2 + 3 + 10 + 1;

    logic clk_seq = 1'b0;
    logic rst_n = 1'bx;

    always #(PERIOD / 2) clk_seq = ~clk_seq;

    // comparator decisions from a shift register, changed at the falling edge as the comparators do
    logic [15:0] pattern = 16'hace1;
    logic        hi_driven, lo_driven;

    always @(negedge clk_seq)
        pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};

    assign hi_driven = pattern[0] | pattern[5];
    assign lo_driven = pattern[3] & ~pattern[5];

    // Two sequencers: one whose hi and lo are driven from the start, and one whose hi and lo stay
    // unknown until the falling edge of its first strobed period, like the comparators' latches.
    logic hi_late, lo_late, decided;
    wire [WIDTH-1:0] driven_outputs, late_outputs;

    initial decided = 1'b0;
    always @(negedge clk_seq)
        if (late_outputs[11] === 1'b1)
            decided <= 1'b1;

    assign hi_late = decided ? hi_driven : 1'bx;
    assign lo_late = decided ? lo_driven : 1'bx;

    areflip_sequencer driven (
        .clk_seq, .rst_n, .hi(hi_driven), .lo(lo_driven),
        .en_svcm(driven_outputs[39:36]), .en_ssum(driven_outputs[35:32]), .en_dout(driven_outputs[31:28]),
        .en_dhi(driven_outputs[27:24]), .en_dcm(driven_outputs[23:20]), .en_dlo(driven_outputs[19:16]),
        .en_din(driven_outputs[15:14]), .en_rout(driven_outputs[13]), .en_rsum(driven_outputs[12]),
        .en_strobe(driven_outputs[11]), .code(driven_outputs[10:1]), .valid(driven_outputs[0])
    );

    areflip_sequencer late (
        .clk_seq, .rst_n, .hi(hi_late), .lo(lo_late),
        .en_svcm(late_outputs[39:36]), .en_ssum(late_outputs[35:32]), .en_dout(late_outputs[31:28]),
        .en_dhi(late_outputs[27:24]), .en_dcm(late_outputs[23:20]), .en_dlo(late_outputs[19:16]),
        .en_din(late_outputs[15:14]), .en_rout(late_outputs[13]), .en_rsum(late_outputs[12]),
        .en_strobe(late_outputs[11]), .code(late_outputs[10:1]), .valid(late_outputs[0])
    );

    // output names by bit, for the report
    function automatic string bit_name(int index);
        if (index >= 36) return $sformatf("en_svcm[%0d]", index - 35);
        if (index >= 32) return $sformatf("en_ssum[%0d]", index - 31);
        if (index >= 28) return $sformatf("en_dout[%0d]", index - 27);
        if (index >= 24) return $sformatf("en_dhi[%0d]", index - 23);
        if (index >= 20) return $sformatf("en_dcm[%0d]", index - 19);
        if (index >= 16) return $sformatf("en_dlo[%0d]", index - 15);
        if (index >= 14) return $sformatf("en_din[%0d]", index - 13);
        if (index == 13) return "en_rout";
        if (index == 12) return "en_rsum";
        if (index == 11) return "en_strobe";
        if (index >= 1)  return $sformatf("code[%0d]", index - 1);
        return "valid";
    endfunction

    // each output bit counts once, the first time it is unknown
    logic [WIDTH-1:0] driven_unknown = '0, late_unknown = '0;
    int samples = 0;
    int unknowns = 0;

    task automatic check(input string name, input logic [WIDTH-1:0] outputs, inout logic [WIDTH-1:0] seen);
        for (int index = 0; index < WIDTH; index++)
            if ($isunknown(outputs[index]) && !seen[index]) begin
                seen[index] = 1'b1;
                unknowns++;
                $display("unknown %s.%s (%b) at %0.1f ns, rst_n %b", name, bit_name(index), outputs[index], $realtime, rst_n);
            end
    endtask

    initial begin
        // rst_n is unknown until the supply is up, then held low with the clock running
        #10 rst_n = 1'b0;
        #1;
        repeat (RESET_PERIODS * 20) begin
            check("driven", driven_outputs, driven_unknown);
            check("late", late_outputs, late_unknown);
            samples++;
            #(PERIOD / 20);
        end

        // released between clock edges, then every 5 ns over more than two frames
        rst_n = 1'b1;
        repeat (CHECKED_PERIODS * 20) begin
            check("driven", driven_outputs, driven_unknown);
            check("late", late_outputs, late_unknown);
            samples++;
            #(PERIOD / 20);
        end

        if (!decided) begin
            $display("the late sequencer never strobed, so its decisions were never driven");
            unknowns++;
        end
        $display("samples %0d", samples);
        $display("unknown_outputs %0d", unknowns);
        $finish;
    end

endmodule
