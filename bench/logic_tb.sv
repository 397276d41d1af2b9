// Self-checking bench of sar_ctrl around the model
`timescale 1ns / 1fs

module logic_tb;
    import himmel_sar_model::*;

    localparam real HALF_PERIOD_NS = 83.333333;
    localparam int  RANDOM_LEVELS = 400;
    localparam int  RESET_AT = 41;
    localparam int  TIMEOUT_PERIODS = 40;

    real  inp = 0.0;
    real  inn = 0.0;
    real  inp_slope = 0.0;
    real  inn_slope = 0.0;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic dcia_rst_n = 1'b0;
    logic [9:0] data;
    logic data_valid;
    logic chop_state;

    real  levels [$];
    int   expected_codes [$];
    logic expected_chops [$];
    real  expected_levels [$];
    int   sampled = 0;
    int   checked = 0;
    int   failures = 0;
    int   unknown = 0;
    bit   waiting_first_decision = 1'b0;
    bit   have_result = 1'b0;
    int   last_code;
    real  lsb_v;
    real  data_valid_rose;
    real  last_event_ns = 0.0;

    himmel_sar model (.*);

    always #(HALF_PERIOD_NS) clk = !clk;

    // Build the levels: edges of the range first, then seeded random ones
    initial begin
        int seed;
        #1;
        if (!loaded)
            $fatal(1, "logic_tb: parameters not loaded");
        if (noise_scale != 0.0)
            $fatal(1, "logic_tb: needs +noise=0, because every code is checked exactly");
        lsb_v = 2.0 * vref / 1024.0;
        levels = '{0.0, vref, -vref, vref - 0.5 * lsb_v, -vref + 0.5 * lsb_v, vref + 2.0 * lsb_v, -vref - 2.0 * lsb_v,
                   vref + 0.3, -vref - 0.3, 0.5 * lsb_v, -0.5 * lsb_v, lsb_v, -lsb_v, 0.3, -0.3, 341.5 * lsb_v - vref,
                   682.5 * lsb_v - vref};
        seed = 20261225;
        repeat (RANDOM_LEVELS)
            levels.push_back(1.05 * vref * $dist_uniform(seed, -1000000, 1000000) * 1.0e-6);
        $display("logic_tb: %0d levels, %0d of them random", levels.size(), RANDOM_LEVELS);
    end

    // Drive each level at every clock edge until its conversion has sampled it
    always @(clk) begin
        real level;
        level = levels.size() == 0 ? 0.0 : levels[sampled < levels.size() ? sampled : levels.size() - 1];
        inp = vref / 2.0 + level / 2.0;
        inn = vref / 2.0 - level / 2.0;
    end

    // Check that the last result was delivered before the next sample is taken
    always @(negedge model.smp) if (rst_n) begin
        if (expected_codes.size() != 0) begin
            failures++;
            $display("FAIL sample %0d: the conversion before it gave no data_valid", sampled);
            expected_codes.delete();
            expected_chops.delete();
            expected_levels.delete();
        end
        if (have_result && data !== last_code[9:0]) begin
            failures++;
            $display("FAIL sample %0d: data moved from %0d to %0d between results", sampled, last_code, data);
        end
        sampled++;
        waiting_first_decision = 1'b1;
    end

    // Work out the code from the held sample at the first decision
    always @(posedge model.latclk) if (waiting_first_decision) begin
        waiting_first_decision = 1'b0;
        expected_codes.push_back(quantise(model.held_p, model.held_n, model.droop_p, model.droop_n,
                                          2.0 * HALF_PERIOD_NS * 1.0e-9, model.chop ? 1 : -1, model.x));
        expected_chops.push_back(model.chop);
        expected_levels.push_back(model.held_p - model.held_n);
    end

    // Compare each result with its conversion
    always @(posedge data_valid) begin
        int  code;
        int  ideal;
        real level;
        data_valid_rose = $realtime;
        last_event_ns = $realtime;
        #1;
        if (^{data, chop_state} === 1'bx) begin
            unknown++;
            $display("unknown output at result %0d: data %b chop_state %b", checked, data, chop_state);
        end
        if (expected_codes.size() == 0) begin
            failures++;
            $display("FAIL data_valid at %0.1f ns with no conversion to report", $realtime);
        end else begin
            code = expected_codes.pop_front();
            level = expected_levels.pop_front();
            if (data !== code[9:0]) begin
                failures++;
                $display("FAIL %0.6f V: code %0d, the model's quantiser gives %0d", level, data, code);
            end
            if (chop_state !== expected_chops.pop_front()) begin
                failures++;
                $display("FAIL %0.6f V: chop_state %b does not label the conversion's chopper state", level,
                         chop_state);
            end

            // Hold the quantiser itself to the ideal transfer within a code, for ties
            ideal = $floor((level + vref) / lsb_v);
            ideal = ideal < 0 ? 0 : ideal > 1023 ? 1023 : ideal;
            if (code > ideal + 1 || code < ideal - 1) begin
                failures++;
                $display("FAIL %0.6f V: the model's quantiser gives %0d, the ideal transfer %0d", level, code, ideal);
            end
            checked++;
            last_code = data;
            have_result = 1'b1;
        end
        if (sampled >= levels.size() && expected_codes.size() == 0)
            finish();
    end

    // Hold data_valid for exactly one clock period
    always @(negedge data_valid) if (rst_n) begin
        if ($realtime - data_valid_rose < 2.0 * HALF_PERIOD_NS - 0.01
            || $realtime - data_valid_rose > 2.0 * HALF_PERIOD_NS + 0.01) begin
            failures++;
            $display("FAIL data_valid high for %0.3f ns", $realtime - data_valid_rose);
        end
    end

    // Reset at the start, then once in the middle of a conversion
    initial begin
        #200;
        rst_n = 1'b1;
        dcia_rst_n = 1'b1;

        wait (sampled == RESET_AT);
        repeat (5) @(posedge model.latclk);
        #30;
        $display("logic_tb: reset during the bit cycles of conversion %0d", sampled - 1);
        rst_n = 1'b0;
        expected_codes.delete();
        expected_chops.delete();
        expected_levels.delete();
        waiting_first_decision = 1'b0;
        have_result = 1'b0;
        #1;
        if (data_valid !== 1'b0 || data !== 10'd0 || chop_state !== 1'b0) begin
            failures++;
            $display("FAIL reset left data %b data_valid %b chop_state %b", data, data_valid, chop_state);
        end
        #250;
        rst_n = 1'b1;
    end

    // Stop a bench whose logic has stalled
    always @(posedge clk)
        if ($realtime - last_event_ns > TIMEOUT_PERIODS * 2.0 * HALF_PERIOD_NS + 1000.0) begin
            failures++;
            $display("FAIL no result for %0d clock periods after %0d results", TIMEOUT_PERIODS, checked);
            finish();
        end

    task automatic finish();
        if (checked != levels.size() - 1) begin
            failures++;
            $display("FAIL %0d results for %0d levels, one lost to the reset", checked, levels.size());
        end
        $display("conversions = %0d", checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    endtask
endmodule
