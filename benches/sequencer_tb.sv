// Self-checking testbench of the sequencer around the real-number model of the MDAC and comparators

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real LSB = 1.5625e-3;
    localparam int  TRACK_PERIODS = 30;
    localparam int  AMPLIFY_PERIODS = 18;
    localparam int  DECISIONS = 10;
    localparam int  DRIVEN_FRAMES = 64;
    localparam int  RAMP_POINTS = 2 * 1024 + 2;
    localparam int  REPORTED = 20;

    // clocks: the model takes its settings 5 ns after clk, the sequencer runs 1 ns after it
    logic clk = 1'b0;
    wire  clk_seq;

    always #50 clk = ~clk;
    assign #1 clk_seq = clk;

    logic rst_n = 1'b0;
    real  vin = 0.0;

    logic [4:1] en_svcm, en_ssum, en_dout, en_dhi, en_dcm, en_dlo;
    logic [2:1] en_din;
    logic       en_rout, en_rsum, en_strobe;
    logic [9:0] code;
    logic       valid;
    logic       hi, lo, model_hi, model_lo, driven_hi, driven_lo;
    logic       from_model = 1'b0;

    assign hi = from_model ? model_hi : driven_hi;
    assign lo = from_model ? model_lo : driven_lo;

    areflip_sequencer sequencer (.*);

    areflip_model model (.clk, .vin, .en_svcm, .en_ssum, .en_dout, .en_dhi, .en_dcm, .en_dlo, .en_din,
                         .en_rout, .en_rsum, .en_strobe, .hi(model_hi), .lo(model_lo));

    // The first frames take random pairs of hi and lo from the bench, both high included. Like the
    // comparators' they are valid from the falling edge of a strobed period until 5 ns after the
    // next rising edge and unknown outside that window, so a decision read at any other time turns
    // the enables unknown.
    integer seed = 11;

    always @(negedge clk)
        if (en_strobe === 1'b1)
            {driven_hi, driven_lo} = 2'($random(seed));

    always @(posedge clk) begin
        #5;
        {driven_hi, driven_lo} = 2'bxx;
    end

    // failures
    int failures = 0;
    int frames = 0;

    task automatic fail(input string check, input string message);
        failures++;
        if (failures <= REPORTED)
            $display("failure (%s) at %0.1f ns, frame %0d: %s", check, $realtime, frames, message);
    endtask

    // switch state of each capacitor's plates
    typedef enum {TOP_VCM, TOP_SUM, TOP_FLOAT, TOP_SHORT} top_state;
    typedef enum {BOTTOM_OUT, BOTTOM_HI, BOTTOM_CM, BOTTOM_LO, BOTTOM_IN, BOTTOM_FLOAT, BOTTOM_SHORT} bottom_state;

    function automatic top_state top(int index);
        case ({en_svcm[index], en_ssum[index]})
            2'b10:   return TOP_VCM;
            2'b01:   return TOP_SUM;
            2'b00:   return TOP_FLOAT;
            default: return TOP_SHORT;
        endcase
    endfunction

    function automatic bottom_state bottom(int index);
        logic input_on;
        input_on = index <= 2 ? en_din[index] : 1'b0;
        case ({en_dout[index], en_dhi[index], en_dcm[index], en_dlo[index], input_on})
            5'b10000: return BOTTOM_OUT;
            5'b01000: return BOTTOM_HI;
            5'b00100: return BOTTOM_CM;
            5'b00010: return BOTTOM_LO;
            5'b00001: return BOTTOM_IN;
            5'b00000: return BOTTOM_FLOAT;
            default:  return BOTTOM_SHORT;
        endcase
    endfunction

    function automatic bit at_level(int index);
        return bottom(index) == BOTTOM_HI || bottom(index) == BOTTOM_CM || bottom(index) == BOTTOM_LO;
    endfunction

    function automatic string plates(int index);
        top_state upper;
        bottom_state lower;
        upper = top(index);
        lower = bottom(index);
        return $sformatf("C%0d %s %s", index, upper.name(), lower.name());
    endfunction

    function automatic string settings();
        return $sformatf("%s, %s, %s, %s, din %b rout %b rsum %b strobe %b", plates(1), plates(2), plates(3),
                         plates(4), en_din, en_rout, en_rsum, en_strobe);
    endfunction

    // tracking: pair A's bottom plates on vin and top plates at vcm, pair B parked at vcm, the
    // outputs and summing nodes reset
    function automatic bit tracking();
        return top(1) == TOP_VCM && top(2) == TOP_VCM && top(3) == TOP_VCM && top(4) == TOP_VCM
            && bottom(1) == BOTTOM_IN && bottom(2) == BOTTOM_IN && bottom(3) == BOTTOM_CM
            && bottom(4) == BOTTOM_CM && en_rout === 1'b1 && en_rsum === 1'b1;
    endfunction

    // ideal code of a differential input
    function automatic int ideal_code(real volts);
        real step = $floor(volts / LSB + 0.25);
        if (step < -512.0) return 0;
        if (step > 511.0) return 1023;
        return int'(step) + 512;
    endfunction

    // two inputs a quarter LSB either side of each code's centre, then one beyond each end
    function automatic real ramp_input(int index);
        if (index == RAMP_POINTS - 2) return -0.81;
        if (index == RAMP_POINTS - 1) return 0.81;
        return ((index >> 1) - 512 + ((index & 1) ? 0.5 : 0.0)) * LSB;
    endfunction

    // frame state
    typedef enum {TRACK, AMPLIFY, PUBLISH} stage_name;
    stage_name stage = TRACK;
    int  track_count = 0;
    int  step = 0;
    int  decisions [$];
    int  last_decision = 0;
    bit  strobed = 0;
    bit  ramp_frame = 0;
    real held_vin = 0.0;
    int  ramp_index = 0;
    int  conversions = 0;
    bit  [1023:0] codes_seen = '0;

    // Icarus's $isunknown answers 1 for any concatenation, so it is given a variable
    function automatic bit unknown(input logic [63:0] bits);
        return $isunknown(bits);
    endfunction

    // the comparators' decision of a strobed period, read as the sequencer reads it
    function automatic int decision(logic high, logic low);
        return (high && !low) ? 1 : (low && !high) ? -1 : 0;
    endfunction

    task automatic take_decision();
        if (unknown({hi, lo})) begin
            fail("f", $sformatf("decision unknown at the end of a strobed period, hi %b lo %b", hi, lo));
            last_decision = 0;
        end else begin
            last_decision = decision(hi, lo);
        end
        decisions.push_back(last_decision);
    endtask

    task automatic check_hold();
        if (frames > 0 ? track_count != TRACK_PERIODS : track_count < TRACK_PERIODS)
            fail("b", $sformatf("%0d tracking periods before the hold, %0d expected", track_count, TRACK_PERIODS));
        if (!(top(1) == TOP_SUM && top(2) == TOP_SUM && bottom(1) == BOTTOM_OUT && bottom(2) == BOTTOM_OUT))
            fail("b", {"hold without C1 and C2 in feedback: ", settings()});
        if (!(top(3) == TOP_VCM && top(4) == TOP_VCM))
            fail("b", {"hold with pair B's top plates off vcm: ", settings()});
        if (en_rout !== 1'b0 || en_rsum !== 1'b0 || en_din !== 2'b00)
            fail("b", {"hold with a reset or the input on: ", settings()});
        if (en_strobe !== 1'b1)
            fail("f", "hold without a strobe");
    endtask

    task automatic check_amplify(int phase_index);
        int  cycle = (phase_index + 1) / 2;
        bit  second_phase = phase_index % 2 == 0;
        int  first = cycle % 2 ? 1 : 3;
        int  sampling = cycle % 2 ? 3 : 1;
        int  feedback = second_phase ? first + 1 : first;
        int  dac = second_phase ? first : first + 1;
        string phase = $sformatf("cycle %0d %s", cycle, second_phase ? "a2" : "a1");
        bottom_state expected;

        if (en_rout !== 1'b0 || en_rsum !== 1'b0 || en_din !== 2'b00)
            fail("b", {phase, " with a reset or the input on: ", settings()});

        // pair roles
        if (top(first) != TOP_SUM || top(first + 1) != TOP_SUM)
            fail("c", {phase, $sformatf(" without pair %s on the summing node: ", cycle % 2 ? "A" : "B"), settings()});
        if (top(sampling) == TOP_SUM || top(sampling + 1) == TOP_SUM)
            fail("c", {phase, $sformatf(" with pair %s on the summing node: ", cycle % 2 ? "B" : "A"), settings()});

        // role exchange
        if (bottom(feedback) != BOTTOM_OUT || !at_level(dac))
            fail("d", {phase, $sformatf(" needs C%0d in feedback and C%0d at a DAC level: ", feedback, dac), settings()});

        // ping-pong order
        if (!second_phase) begin
            if (top(sampling) != TOP_VCM || bottom(sampling) != BOTTOM_OUT)
                fail("e", {phase, $sformatf(" needs C%0d sampling the output: ", sampling), settings()});
        end else begin
            if (top(sampling + 1) != TOP_VCM || bottom(sampling + 1) != BOTTOM_OUT)
                fail("e", {phase, $sformatf(" needs C%0d sampling the output: ", sampling + 1), settings()});
            if (top(sampling) != TOP_FLOAT || bottom(sampling) != BOTTOM_OUT)
                fail("e", {phase, $sformatf(" needs C%0d holding its a1 sample, top plate open: ", sampling), settings()});
        end

        // DAC level from the last decision
        expected = last_decision > 0 ? BOTTOM_HI : last_decision < 0 ? BOTTOM_LO : BOTTOM_CM;
        if (bottom(dac) != expected)
            fail("f", {phase, $sformatf(" after decision %0d needs C%0d on %s: ", last_decision, dac, expected.name()), settings()});
        if (en_strobe !== second_phase)
            fail("f", {phase, $sformatf(" with strobe %b", en_strobe)});
    endtask

    task automatic check_publish();
        int sum = 0;
        int expected;
        string digits = "";
        if (!tracking())
            fail("b", {"publishing period not in the tracking configuration: ", settings()});
        if (en_strobe !== 1'b0)
            fail("f", "strobe in the publishing period");
        if (valid !== 1'b1)
            fail("g", "valid low in the publishing period");
        if (decisions.size() != DECISIONS) begin
            fail("g", $sformatf("%0d decisions in the frame, %0d expected", decisions.size(), DECISIONS));
            return;
        end
        foreach (decisions[index]) begin
            sum = 2 * sum + decisions[index];
            digits = {digits, $sformatf(" %0d", decisions[index])};
        end
        expected = (sum >>> 1) + 512;
        if (code !== 10'(expected))
            fail("g", $sformatf("code %0d for the digits%s, %0d expected", code, digits, expected));
        if (ramp_frame) begin
            conversions++;
            if (code !== 10'(ideal_code(held_vin)))
                fail("a", $sformatf("code %0d for %0.6f V, ideal %0d", code, held_vin, ideal_code(held_vin)));
            codes_seen[ideal_code(held_vin)] = 1'b1;
        end
    endtask

    // Each period is checked 3 ns after clk_seq, once the enables have settled and before the
    // model takes them. The decision of a strobed period is read at the rising clk edge that ends it.
    always @(posedge clk) begin
        if (strobed && stage != TRACK)
            take_decision();
        #4;
        strobed = en_strobe === 1'b1;

        if (unknown({en_svcm, en_ssum, en_dout, en_dhi, en_dcm, en_dlo, en_din, en_rout, en_rsum, en_strobe}))
            fail("b", {"unknown enable: ", settings()});
        if (unknown({code, valid}))
            fail("g", $sformatf("unknown code %b or valid %b", code, valid));
        for (int index = 1; index <= 4; index++) begin
            if (top(index) == TOP_SHORT)
                fail("b", {"top plate on both vcm and the summing node: ", plates(index)});
            if (bottom(index) == BOTTOM_SHORT)
                fail("f", $sformatf("C%0d bottom plate on more than one source: out %b hi %b cm %b lo %b", index,
                                    en_dout[index], en_dhi[index], en_dcm[index], en_dlo[index]));
        end
        if (valid === 1'b1 && stage != PUBLISH)
            fail("g", "valid high outside the publishing period");

        case (stage)
            TRACK:
                if (tracking()) begin
                    track_count++;
                    if (en_strobe !== 1'b0)
                        fail("f", "strobe while tracking");
                end else if (top(1) == TOP_SUM || top(2) == TOP_SUM) begin
                    check_hold();
                    decisions.delete();
                    held_vin = vin;
                    ramp_frame = from_model;
                    stage = AMPLIFY;
                    step = 0;
                end else begin
                    fail("b", {"neither tracking nor the hold: ", settings()});
                end
            AMPLIFY: begin
                step++;
                check_amplify(step);
                if (step == AMPLIFY_PERIODS)
                    stage = PUBLISH;
            end
            PUBLISH: begin
                check_publish();
                frames++;
                stage = TRACK;
                track_count = 0;

                // next input, tracked from the coming period on
                if (frames >= DRIVEN_FRAMES && ramp_index < RAMP_POINTS) begin
                    from_model = 1'b1;
                    vin = ramp_input(ramp_index);
                    ramp_index++;
                end
            end
        endcase
    end

    // run, with a limit on its time for a sequencer that stops publishing
    task automatic summarize();
        int missed = 0;
        if (conversions != RAMP_POINTS)
            fail("a", $sformatf("%0d of %0d ramp conversions made", conversions, RAMP_POINTS));
        for (int index = 0; index < 1024; index++)
            if (!codes_seen[index])
                missed++;
        if (missed)
            fail("a", $sformatf("the ramp never asks for %0d codes", missed));
        $display("frames %0d", frames);
        $display("conversions %0d", conversions);
        $display("failures %0d", failures);
        $finish;
    endtask

    initial begin
        repeat (3) @(posedge clk);
        #20 rst_n = 1'b1;
        wait (conversions == RAMP_POINTS);
        repeat (2) @(posedge clk);
        summarize();
    end

    initial begin
        #((DRIVEN_FRAMES + RAMP_POINTS + 4) * 50 * 100.0);
        fail("b", "the run did not finish in time");
        summarize();
    end

endmodule
