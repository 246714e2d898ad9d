// Real-number model of the Areflip MDAC and its two comparators, driven by the sequencer's enables.
// At each rising clock edge every switch opens and each capacitor keeps its charge; 5 ns later the
// new enables are taken, the charge on the summing node is shared among the capacitors now on it,
// and the output is solved through the OTA's static transfer. The output then slews and settles
// towards that value, and the comparators read it at the falling edge of a strobed period.

`timescale 1ns / 1ps

module areflip_model (
    input  logic       clk,
    input  real        vin,
    input  logic [4:1] en_svcm,
    input  logic [4:1] en_ssum,
    input  logic [4:1] en_dout,
    input  logic [4:1] en_dhi,
    input  logic [4:1] en_dcm,
    input  logic [4:1] en_dlo,
    input  logic [2:1] en_din,
    input  logic       en_rout,
    input  logic       en_rsum,
    input  logic       en_strobe,
    output logic       hi,
    output logic       lo
);

    localparam real VREF = 0.8;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real WINDOW_NS = 5.0;
    localparam int  POINTS = 64;

    // Settling is counted from 12 ns after the edge, the latest window end that the phase
    // generator's rows allow, so a fast corner's earlier window does not flatter the model.
    localparam real SETTLE_FROM_NS = 12.0;

    // fitted parameters, per side, SI units
    real c [1:4];
    real cp_a, cp_b, cc_a, cc_b;
    real slew, tau, vth_hi, vth_lo, ota_noise, temp_c;
    real transfer_vo [POINTS];
    real transfer_vx [POINTS];
    int  transfer_count;

    // options
    real mismatch;
    int  noisy;
    int  seed;

    // state: each capacitor's top-plate charge C (Vtop - Vbottom), and the summing node's own
    // charge on cp and on its coupling to the output
    real charge [1:4];
    real island_charge;
    real vx, vo_start, vo_final, settle_from;
    int  conflicts;

    // configuration now applied
    logic [4:1] top_vcm, top_sum, bottom_out, on_input, driven;
    logic       reset_out, reset_sum, strobe;
    real        level [1:4];
    real        cp, cc;
    real        vx_at_zero;

    // parameter file

    localparam real UNSET = -1.0e300;

    task fail(input string message);
        $display("model: %s", message);
        $fatal(1, "model: %s", message);
    endtask

    // a word that is a whole number and nothing else
    task parse_number(input string word, output real value, output bit valid);
        string rest;
        valid = $sscanf(word, "%g%s", value, rest) == 1;
    endtask

    task need(input string name, input real value);
        if (value == UNSET) fail($sformatf("parameter %s is missing", name));
    endtask

    task read_parameters(input string path);
        int    file, fields;
        string line, name;
        string value_word, second_word, extra_word;
        real   first, second;
        bit    valid_first, valid_second;

        for (int index = 1; index <= 4; index++) c[index] = UNSET;
        cp_a = UNSET;
        cp_b = UNSET;
        cc_a = UNSET;
        cc_b = UNSET;
        slew = UNSET;
        tau = UNSET;
        vth_hi = UNSET;
        vth_lo = UNSET;
        ota_noise = UNSET;
        temp_c = UNSET;
        transfer_count = 0;

        file = $fopen(path, "r");
        if (file == 0) fail($sformatf("cannot open the parameter file '%s'", path));
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            fields = $sscanf(line, "%s %s %s %s", name, value_word, second_word, extra_word);
            parse_number(value_word, first, valid_first);
            valid_second = 1'b1;
            if (fields == 3) parse_number(second_word, second, valid_second);
            if (fields < 2 || fields > 3 || !valid_first || !valid_second)
                fail($sformatf("unreadable line in %s: %s", path, line));
            if (name == "transfer") begin
                if (fields != 3) fail($sformatf("a transfer point needs two values: %s", line));
                if (transfer_count == POINTS) fail("too many transfer points");
                if (transfer_count > 0 && first <= transfer_vo[transfer_count - 1])
                    fail("transfer points are not sorted by output");
                transfer_vo[transfer_count] = first;
                transfer_vx[transfer_count] = second;
                transfer_count++;
            end else begin
                if (fields != 2) fail($sformatf("one value expected: %s", line));
                if (name == "c1") c[1] = first;
                else if (name == "c2") c[2] = first;
                else if (name == "c3") c[3] = first;
                else if (name == "c4") c[4] = first;
                else if (name == "cp_a") cp_a = first;
                else if (name == "cp_b") cp_b = first;
                else if (name == "cc_a") cc_a = first;
                else if (name == "cc_b") cc_b = first;
                else if (name == "slew_v_per_s") slew = first;
                else if (name == "tau_s") tau = first;
                else if (name == "vth_hi") vth_hi = first;
                else if (name == "vth_lo") vth_lo = first;
                else if (name == "ota_noise_v") ota_noise = first;
                else if (name == "temp_c") temp_c = first;
                else fail($sformatf("unknown parameter %s in %s", name, path));
            end
        end
        $fclose(file);

        need("c1", c[1]);
        need("c2", c[2]);
        need("c3", c[3]);
        need("c4", c[4]);
        need("cp_a", cp_a);
        need("cp_b", cp_b);
        need("cc_a", cc_a);
        need("cc_b", cc_b);
        need("slew_v_per_s", slew);
        need("tau_s", tau);
        need("vth_hi", vth_hi);
        need("vth_lo", vth_lo);
        need("ota_noise_v", ota_noise);
        need("temp_c", temp_c);
        if (transfer_count < 2) fail("the OTA transfer needs at least two points");
        if (slew <= 0.0 || tau <= 0.0) fail("slew and tau must be positive");
        for (int index = 1; index <= 4; index++)
            if (c[index] <= 0.0) fail($sformatf("c%0d must be positive", index));
    endtask

    // OTA static transfer: the summing-node voltage that holds the output at vo, extrapolated
    // along the end segments
    function real transfer(input real vo);
        int low, high, middle;
        low = 0;
        high = transfer_count - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (vo < transfer_vo[middle]) high = middle;
            else low = middle;
        end
        return transfer_vx[low] + (vo - transfer_vo[low]) *
               (transfer_vx[high] - transfer_vx[low]) / (transfer_vo[high] - transfer_vo[low]);
    endfunction

    // output at a time, slewing then settling from vo_start to vo_final
    function real output_at(input real now_ns);
        real elapsed, step, linear, slewing;
        elapsed = (now_ns - settle_from) * 1e-9;
        step = vo_final - vo_start;
        if (elapsed <= 0.0) return vo_start;
        linear = slew * tau;
        if ((step < 0 ? -step : step) <= linear)
            return vo_final - step * $exp(-elapsed / tau);
        slewing = ((step < 0 ? -step : step) - linear) / slew;
        if (elapsed < slewing)
            return vo_start + (step < 0 ? -slew : slew) * elapsed;
        return vo_final - (step < 0 ? -linear : linear) * $exp(-(elapsed - slewing) / tau);
    endfunction

    function real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Sharing the summing node's charge: with the feedback capacitance cf (plates on the output)
    // and the total ct on the island, ct x - cf vo = q, where x is the OTA's transfer at vo.
    // The transfer is piecewise linear, so each segment gives vo in closed form; the segment
    // that holds its own answer is the solution.
    task share_charge();
        real total, feedback, known, slope, offset, vo;
        int  segment, previous;
        if (reset_sum) begin
            vx = 0.0;
            vo_final = 0.0;
            return;
        end

        // a capacitor whose bottom plate floats carries its own charge and adds nothing
        total = cp + cc;
        feedback = cc;
        known = island_charge;
        for (int index = 1; index <= 4; index++)
            if (top_sum[index] && driven[index]) begin
                total += c[index];
                known += charge[index];
                if (bottom_out[index]) feedback += c[index];
                else known += c[index] * level[index];
            end

        if (reset_out) begin
            vo_final = 0.0;
            vx = vx_at_zero;
            return;
        end

        segment = 0;
        previous = -1;
        vo = 0.0;
        repeat (POINTS) begin
            if (segment == previous) break;
            previous = segment;
            slope = (transfer_vx[segment + 1] - transfer_vx[segment]) /
                    (transfer_vo[segment + 1] - transfer_vo[segment]);
            offset = transfer_vx[segment] - slope * transfer_vo[segment];
            vo = (known - total * offset) / (total * slope - feedback);
            while (segment > 0 && vo < transfer_vo[segment]) segment--;
            while (segment < transfer_count - 2 && vo > transfer_vo[segment + 1]) segment++;
        end
        if (vo > 1.8 || vo < -1.8) begin
            vo = vo > 0.0 ? 1.8 : -1.8;
            slope = 0.0;
            offset = transfer(vo);
        end
        vo_final = vo;
        vx = offset + slope * vo;
    endtask

    // set-up

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) fail("no +params=FILE given");
        read_parameters(path);
        if (!$value$plusargs("mismatch=%g", mismatch)) mismatch = 0.0;
        if (!$value$plusargs("noise=%d", noisy)) noisy = 0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        vx_at_zero = transfer(0.0);
        c[2] = c[2] * (1.0 + mismatch);
        c[4] = c[4] * (1.0 + mismatch);

        {top_vcm, top_sum, bottom_out, on_input, driven, reset_out, reset_sum, strobe} = '0;
        for (int index = 1; index <= 4; index++) begin
            charge[index] = 0.0;
            level[index] = 0.0;
        end
        island_charge = 0.0;
        vx = 0.0;
        vo_start = 0.0;
        vo_final = 0.0;
        settle_from = 0.0;
        conflicts = 0;
        hi = 1'b0;
        lo = 1'b0;
    end

    // Window: the plates' charges are taken as the switches open, first those sampled with the
    // top plate at vcm (kT/C and the OTA's noise on them in a noisy run), then the island's.
    always @(posedge clk) begin
        real now, vo_now, sampled, kt;
        now = $realtime;
        vo_now = output_at(now);
        kt = BOLTZMANN * (temp_c + 273.15);
        for (int index = 1; index <= 4; index++) begin
            if (top_vcm[index] && driven[index]) begin
                sampled = on_input[index] ? vin : bottom_out[index] ? vo_now : level[index];
                if (noisy != 0) begin
                    sampled += $sqrt(2.0 * kt / c[index]) * gaussian();
                    if (bottom_out[index]) sampled += ota_noise * gaussian();
                end
                charge[index] = -c[index] * sampled;
            end else if (top_sum[index] && driven[index]) begin
                charge[index] = c[index] * (vx - (bottom_out[index] ? vo_final : level[index]));
            end
        end
        island_charge = cp * vx + cc * (vx - vo_final);

        #(WINDOW_NS);
        vo_start = vo_now;
        apply();
        share_charge();
        settle_from = now + SETTLE_FROM_NS;
        hi = 1'b0;
        lo = 1'b0;
    end

    // An unknown enable or two paths on one plate would short a reference on the transistors; it
    // is counted, and an unknown switch is taken as open.
    task apply();
        logic [4:1] din, paths;
        din = {2'b00, en_din};
        paths = (en_dout & (en_dhi | en_dcm | en_dlo | din)) | (en_dhi & (en_dcm | en_dlo | din)) |
                (en_dcm & (en_dlo | din)) | (en_dlo & din) | (en_svcm & en_ssum);
        if (paths !== 4'b0000 || ^{en_svcm, en_ssum, en_dout, en_dhi, en_dcm, en_dlo, en_din,
                                   en_rout, en_rsum, en_strobe} === 1'bx)
            conflicts++;

        top_vcm = en_svcm & ~en_ssum;
        top_sum = en_ssum;
        bottom_out = en_dout;
        on_input = {2'b00, en_din};
        driven = en_dout | en_dhi | en_dcm | en_dlo | din;
        level[1] = en_dhi[1] ? VREF : en_dlo[1] ? -VREF : 0.0;
        level[2] = en_dhi[2] ? VREF : en_dlo[2] ? -VREF : 0.0;
        level[3] = en_dhi[3] ? VREF : en_dlo[3] ? -VREF : 0.0;
        level[4] = en_dhi[4] ? VREF : en_dlo[4] ? -VREF : 0.0;
        reset_out = en_rout === 1'b1;
        reset_sum = en_rsum === 1'b1;
        strobe = en_strobe === 1'b1;
        if ((top_sum[3] || top_sum[4]) && !(top_sum[1] || top_sum[2])) begin
            cp = cp_b;
            cc = cc_b;
        end else begin
            cp = cp_a;
            cc = cc_a;
        end
    endtask

    // comparators, at the falling edge of a strobed period
    always @(negedge clk) begin
        real residue;
        if (strobe) begin
            residue = output_at($realtime);
            hi = residue > vth_hi;
            lo = residue < vth_lo;
        end
    end

endmodule
