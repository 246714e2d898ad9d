// Conversions on the real-number model, driven by the sequencer: a ramp, a coherent sine or one DC input

`timescale 1ns / 1ps

module model_tb;

    localparam real PI = 3.14159265358979;

    logic       clk = 1'b0;
    logic       clk_seq;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    logic       hi, lo;
    logic [4:1] svcm, ssum, dout, dhi, dcm, dlo;
    logic [2:1] din;
    logic       rout, rsum, strobe;
    logic [9:0] code;
    logic       valid;

    logic [4:1] dout_used, dhi_used, dcm_used, dlo_used;
    int         averaging;

    always #50 clk = ~clk;
    assign #1 clk_seq = clk;

    areflip_sequencer sequencer (
        .clk_seq, .rst_n, .hi, .lo,
        .en_svcm(svcm), .en_ssum(ssum), .en_dout(dout), .en_dhi(dhi), .en_dcm(dcm), .en_dlo(dlo),
        .en_din(din), .en_rout(rout), .en_rsum(rsum), .en_strobe(strobe), .code, .valid
    );

    // Averaging off: where a pair's second capacitor is in feedback, its roles are swapped back,
    // so both phases of every cycle have the first capacitor (C1 or C3) in feedback.
    function automatic logic [4:1] keep_feedback(input logic [4:1] bits);
        logic [4:1] result;
        result = bits;
        for (int first = 1; first <= 3; first += 2)
            if (ssum[first] && ssum[first + 1] && dout[first + 1] && !dout[first]) begin
                result[first] = bits[first + 1];
                result[first + 1] = bits[first];
            end
        return result;
    endfunction

    always_comb begin
        if (averaging != 0) begin
            {dout_used, dhi_used, dcm_used, dlo_used} = {dout, dhi, dcm, dlo};
        end else begin
            dout_used = keep_feedback(dout);
            dhi_used = keep_feedback(dhi);
            dcm_used = keep_feedback(dcm);
            dlo_used = keep_feedback(dlo);
        end
    end

    areflip_model model (
        .clk, .vin,
        .en_svcm(svcm), .en_ssum(ssum), .en_dout(dout_used), .en_dhi(dhi_used), .en_dcm(dcm_used),
        .en_dlo(dlo_used), .en_din(din), .en_rout(rout), .en_rsum(rsum), .en_strobe(strobe),
        .hi, .lo
    );

    // inputs
    int    frames, cycles, file;
    real   from, to, amplitude, level;
    string mode, path;

    function automatic real input_of(input int frame);
        if (mode == "ramp") return from + (to - from) * frame / (frames - 1.0);
        if (mode == "sine") return amplitude * $sin(2.0 * PI * cycles * frame / frames);
        return level;
    endfunction

    initial begin
        if (!$value$plusargs("out=%s", path)) $fatal(1, "model_tb: no +out=FILE given");
        if (!$value$plusargs("averaging=%d", averaging)) averaging = 1;
        if ($value$plusargs("ramp=%d", frames)) begin
            mode = "ramp";
            if (!$value$plusargs("from=%g", from) || !$value$plusargs("to=%g", to))
                $fatal(1, "model_tb: a ramp needs +from= and +to=");
        end else if ($value$plusargs("sine=%d", frames)) begin
            mode = "sine";
            if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("amplitude=%g", amplitude))
                $fatal(1, "model_tb: a sine needs +cycles= and +amplitude=");
        end else if ($value$plusargs("dc=%g", level)) begin
            mode = "dc";
            frames = 1;
        end else begin
            $fatal(1, "model_tb: give +ramp=N, +sine=N or +dc=V");
        end
        if (frames < 1) $fatal(1, "model_tb: no frames to convert");

        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "model_tb: cannot write %s", path);
        $fdisplay(file, "# %s conversions on the real-number model, written by benches/model_tb.sv", mode);

        vin = input_of(0);
        #230 rst_n = 1'b1;

        // Each frame's code comes with valid in its last period, while pair A already tracks
        // the next input, so the input changes there.
        for (int frame = 0; frame < frames; frame++) begin
            @(posedge valid);
            #2;
            if ($isunknown(code)) $fatal(1, "model_tb: unknown code in frame %0d", frame);
            if (mode == "sine") $fdisplay(file, "%0d %0d", frame, code);
            else $fdisplay(file, "%.9f %0d", vin, code);
            if (frame + 1 < frames) vin = input_of(frame + 1);
        end

        $fclose(file);
        if (model.conflicts != 0) $fatal(1, "model_tb: %0d switch conflicts", model.conflicts);
        $display("model_tb: %0d frames written to %s", frames, path);
        $finish;
    end

endmodule
