// sar_ctrl with an ideal comparator and DAC
`timescale 1ns / 1ps

module sar_ctrl_tb;

    localparam real LSB_V = 2.4 / 1024;
    localparam real PERIOD_NS = 166.667;

    logic clk = 1'b0;
    logic rst_n;
    logic dec = 1'b0;
    logic valid = 1'b0;
    logic smp, smpb, zero, zerob, chop, chopb, prst, prstb, win, winb, latclk;
    logic [8:0] up, dn;
    logic [9:0] data;
    logic data_valid, chop_state;

    real vin = 0.0;
    real residue;
    integer failures = 0;
    integer unknown = 0;
    integer conversions = 0;
    logic chop_of_conversion;
    real levels [0:9] = '{0.30, -0.70, 0.7995, -0.7995, 0.001, -1.3, 1.3, 1.1, -1.08, 0.0};

    sar_ctrl dut (.*);

    always #(PERIOD_NS / 2) clk = !clk;

    // Decide on the latch edge and answer with valid
    always @(posedge latclk) begin
        residue = vin;
        for (int j = 0; j < 9; j++)
            residue -= (real'(dn[j]) - real'(up[j])) * 1.2 * (2.0 ** j) / 512.0;
        #2 dec = (residue > 0.0);
        #4 valid = 1'b1;
    end
    always @(negedge latclk) #1 valid = 1'b0;

    // Note the chopper state while each conversion holds its sample
    always @(negedge smp) chop_of_conversion = chop;

    function automatic integer expected(real level);
        real position;
        position = (level + 1.2) / LSB_V;
        if (position < 0.0) return 0;
        if (position > 1023.0) return 1023;
        return integer'($floor(position));
    endfunction

    task automatic convert(real level);
        integer want;
        vin = level;
        @(posedge data_valid);
        if (chop_state !== chop_of_conversion) begin
            failures++;
            $display("FAIL chop_state %b, chopper was %b during that conversion", chop_state, chop_of_conversion);
        end
        #1;
        if (^{data, chop_state} === 1'bx) begin
            unknown++;
            $display("unknown output at %0.3f V: data %b chop_state %b", level, data, chop_state);
        end
        want = expected(level);
        if (data !== want[9:0] && data !== want[9:0] + 10'd1 && data + 10'd1 !== want[9:0]) begin
            failures++;
            $display("FAIL %0.4f V: code %0d, expected %0d", level, data, want);
        end else begin
            $display("level %0.4f V: code %0d (expected %0d)", level, data, want);
        end
        conversions++;
    endtask

    initial begin
        // Check every output right after reset
        #1 rst_n = 1'b0;
        #20;
        if (^{smp, smpb, zero, zerob, chop, chopb, prst, prstb, win, winb, latclk, up, dn, data, data_valid, chop_state} === 1'bx) begin
            unknown++;
            $display("unknown output during reset");
        end
        #100 rst_n = 1'b1;

        // Start with one conversion to fill the pipeline
        vin = 0.0;
        @(posedge data_valid);
        foreach (levels[index]) begin
            @(negedge clk);
            convert(levels[index]);
        end

        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
