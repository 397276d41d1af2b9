// Himmel-SAR model run
`timescale 1ns / 1fs

module himmel_sar_run;
    import himmel_sar_model::*;

    localparam real HALF_PERIOD_NS = 83.333333;
    localparam real RESET_NS = 200.0;
    localparam int  TIMEOUT_PERIODS = 30;

    real inp = 0.0;
    real inn = 0.0;
    real inp_slope = 0.0;
    real inn_slope = 0.0;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic dcia_rst_n = 1'b0;
    logic [9:0] data;
    logic data_valid;
    logic chop_state;

    string source;
    string levels_path;
    int    conversions;
    int    signal_bin;
    int    points;
    real   amplitude_v;
    real   frequency_hz;
    real   levels [$];
    int    sampled = 0;
    int    converted = 0;
    real   last_result_ns = 0.0;

    himmel_sar model (.*);

    // Read the run's settings
    initial begin
        int  file;
        real level;
        if (!$value$plusargs("conversions=%d", conversions) || conversions < 1)
            $fatal(1, "run: no +conversions=N given");
        if (!$value$plusargs("source=%s", source))
            $fatal(1, "run: no +source=sine|levels given");
        if (source == "sine") begin
            if (!$value$plusargs("signal_bin=%d", signal_bin) || !$value$plusargs("points=%d", points)
                || !$value$plusargs("amplitude_v=%g", amplitude_v))
                $fatal(1, "run: a sine needs +signal_bin, +points and +amplitude_v");
            frequency_hz = signal_bin / (points * 24.0 * HALF_PERIOD_NS * 1.0e-9);
            $display("run: sine in bin %0d of %0d, %.6f V differential amplitude, %0d conversions",
                     signal_bin, points, amplitude_v, conversions);
        end else if (source == "levels") begin
            if (!$value$plusargs("levels=%s", levels_path))
                $fatal(1, "run: levels need +levels=FILE");
            file = $fopen(levels_path, "r");
            if (file == 0)
                $fatal(1, "run: cannot open %s", levels_path);
            while ($fscanf(file, "%g", level) == 1)
                levels.push_back(level);
            if (!$feof(file))
                $fatal(1, "run: garbled level in %s after %0d levels", levels_path, levels.size());
            $fclose(file);
            if (levels.size() < conversions)
                $fatal(1, "run: %0d levels for %0d conversions", levels.size(), conversions);
            $display("run: %0d DC levels", conversions);
        end else begin
            $fatal(1, "run: unknown source %s", source);
        end
    end

    // Clock and reset of the logic and the integrators
    always #(HALF_PERIOD_NS) clk = !clk;

    initial begin
        #(RESET_NS);
        rst_n = 1'b1;
        dcia_rst_n = 1'b1;
    end

    // Drive the input at every clock edge, so it is exact at the sampling edge
    always @(clk) begin
        real time_s;
        real differential;
        real slope;
        time_s = $realtime * 1.0e-9;
        if (source == "sine") begin
            differential = amplitude_v * $sin(2.0 * 3.14159265358979323846 * frequency_hz * time_s);
            slope = amplitude_v * 2.0 * 3.14159265358979323846 * frequency_hz
                * $cos(2.0 * 3.14159265358979323846 * frequency_hz * time_s);
        end else begin
            differential = levels[sampled < levels.size() ? sampled : levels.size() - 1];
            slope = 0.0;
        end
        inp = vref / 2.0 + differential / 2.0;
        inn = vref / 2.0 - differential / 2.0;
        inp_slope = slope / 2.0;
        inn_slope = -slope / 2.0;
    end

    always @(negedge model.smp)
        if (rst_n)
            sampled++;

    // Print each conversion's code, chopper state and integrator
    always @(posedge data_valid) begin
        #1;
        if (^{data, chop_state} === 1'bx)
            $fatal(1, "run: unknown output at conversion %0d", converted);
        $display("conversion %0d code %0d chop_state %0d x %.9e", converted, data, chop_state, model.x);
        converted++;
        last_result_ns = $realtime;
        if (converted == conversions) begin
            $display("run: %0d conversions", converted);
            $finish;
        end
    end

    // Stop a run whose logic has stalled
    always @(posedge clk)
        if ($realtime - last_result_ns > TIMEOUT_PERIODS * 2.0 * HALF_PERIOD_NS + RESET_NS)
            $fatal(1, "run: no result for %0d clock periods after conversion %0d", TIMEOUT_PERIODS, converted);
endmodule
