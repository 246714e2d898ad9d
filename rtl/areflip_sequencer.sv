// Areflip frame sequencer.
// Each 50-period frame tracks the input on pair A for 30 periods, holds it for one, then runs
// nine bit cycles of two amplify phases. The feedback capacitor is exchanged between the two
// phases of a cycle and the amplifying pair alternates between cycles, while the other pair
// samples both residues. The comparator decisions set the DAC level of each cycle and are
// summed as R = 2R + D; the code (R >> 1) + 512 is published with valid in the last period.

`timescale 1ns / 1ps

module areflip_sequencer (
    input  logic       clk_seq,
    input  logic       rst_n,
    input  logic       hi,
    input  logic       lo,
    output logic [4:1] en_svcm,
    output logic [4:1] en_ssum,
    output logic [4:1] en_dout,
    output logic [4:1] en_dhi,
    output logic [4:1] en_dcm,
    output logic [4:1] en_dlo,
    output logic [2:1] en_din,
    output logic       en_rout,
    output logic       en_rsum,
    output logic       en_strobe,
    output logic [9:0] code,
    output logic       valid
);

    localparam logic [5:0] HOLD = 6'd30;
    localparam logic [5:0] LAST = 6'd49;

    // reset synchroniser: asserted at once, released on clk_seq
    logic [1:0] reset_sync;
    logic       run;

    always_ff @(posedge clk_seq or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run = reset_sync[1];

    // frame state
    logic [5:0]         count, count_next;
    logic signed [1:0]  digit, digit_next, decision;
    logic signed [10:0] sum, sum_next;
    logic               decide;

    assign count_next = (count == LAST) ? '0 : count + 6'd1;

    // a decision was strobed in the period now ending: the hold or an a2 phase
    assign decide = count >= HOLD && count < LAST && !count[0];
    assign decision = (hi && !lo) ? 2'sd1 : (lo && !hi) ? -2'sd1 : 2'sd0;
    assign digit_next = decide ? decision : digit;
    assign sum_next = (count == HOLD) ? 11'(decision) : 11'(2 * sum + decision);

    // switch settings of the coming period
    logic [4:1] svcm, ssum, dout, dhi, dcm, dlo;
    logic [2:1] din;
    logic       rout, rsum, strobe;
    logic [4:1] first, second, other, spare, level;
    logic       phase_a2, pair_a;

    // Cycle k takes periods 29 + 2k (a1) and 30 + 2k (a2). Pair A amplifies in odd cycles,
    // which are the periods whose two low bits are equal.
    assign phase_a2 = ~count_next[0];
    assign pair_a = count_next[1] ~^ count_next[0];
    assign first = pair_a ? 4'b0001 : 4'b0100;
    assign second = first << 1;
    assign other = pair_a ? 4'b0100 : 4'b0001;
    assign spare = other << 1;

    always_comb begin

        {svcm, ssum, dout, dhi, dcm, dlo, din, rout, rsum, strobe} = '0;
        level = '0;

        if (count_next < HOLD || count_next == LAST) begin
            din = 2'b11;
            svcm = 4'b1111;
            dcm = 4'b1100;
            rout = 1'b1;
            rsum = 1'b1;
        end else if (count_next == HOLD) begin
            // C3 already loads the output as it will in a1, which the hold margin needs
            ssum = 4'b0011;
            dout = 4'b0111;
            svcm = 4'b1100;
            dcm = 4'b1000;
            strobe = 1'b1;
        end else begin
            // amplifying pair: the feedback capacitor is exchanged in a2
            ssum = first | second;
            dout = phase_a2 ? second : first;
            level = phase_a2 ? first : second;
            if (digit_next > 0)      dhi = level;
            else if (digit_next < 0) dlo = level;
            else                     dcm = level;

            // sampling pair: the first capacitor takes the a1 residue, the second the a2 residue.
            // The first stays on the output in a2: sent to vcm, its floating top plate would swing
            // by the whole residue and couple into the amplifying pair's top plates beside it.
            if (phase_a2) begin
                svcm = spare;
                dout = dout | other | spare;
            end else begin
                svcm = other | spare;
                dout = dout | other;
                dcm = dcm | spare;
            end

            strobe = phase_a2;
        end
    end

    always_ff @(posedge clk_seq or negedge run) begin
        if (!run) begin
            count <= '0;
            digit <= '0;
            sum <= '0;
            {en_svcm, en_ssum, en_dout, en_dhi, en_dcm, en_dlo, en_din, en_rout, en_rsum, en_strobe}
                <= {4'b1111, 4'b0000, 4'b0000, 4'b0000, 4'b1100, 4'b0000, 2'b11, 1'b1, 1'b1, 1'b0};
            code <= '0;
            valid <= 1'b0;
        end else begin
            count <= count_next;
            digit <= digit_next;
            {en_svcm, en_ssum, en_dout, en_dhi, en_dcm, en_dlo, en_din, en_rout, en_rsum, en_strobe}
                <= {svcm, ssum, dout, dhi, dcm, dlo, din, rout, rsum, strobe};
            valid <= (count == LAST - 6'd1);
            if (decide)
                sum <= sum_next;
            if (count == LAST - 6'd1)
                code <= 10'(sum_next >>> 1) + 10'd512;
        end
    end

endmodule
