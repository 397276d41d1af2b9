// Reset test of sar_ctrl around the model
`timescale 1ns / 1fs

module logic_reset_tb;
    import himmel_sar_model::*;

    localparam real HALF_PERIOD_NS = 83.333333;

    real  inp = 0.9;
    real  inn = 0.3;
    real  inp_slope = 0.0;
    real  inn_slope = 0.0;
    logic clk = 1'b0;
    logic rst_n;
    logic dcia_rst_n;
    logic [9:0] data;
    logic data_valid;
    logic chop_state;

    int   checks = 0;
    int   unknown = 0;
    int   failures = 0;
    bit   watching = 1'b0;

    himmel_sar model (.*);

    always #(HALF_PERIOD_NS) clk = !clk;

    function automatic logic [40:0] outputs();
        return {model.control.smp, model.control.smpb, model.control.zero, model.control.zerob,
                model.control.chop, model.control.chopb, model.control.prst, model.control.prstb,
                model.control.win, model.control.winb, model.control.latclk, model.control.up,
                model.control.dn, model.control.data, model.control.data_valid, model.control.chop_state};
    endfunction

    task automatic check(string when);
        logic [40:0] value;
        value = outputs();
        checks++;
        if (^value === 1'bx) begin
            unknown++;
            $display("unknown output %s at %0.3f ns: %b", when, $realtime, value);
        end
    endtask

    // Check every output a nanosecond after each clock edge and each latch edge
    always @(clk) if (watching) #1 check(rst_n ? "running" : "in reset");
    always @(model.control.latclk) if (watching) #1 check("at a latch edge");

    // Check the reset state itself
    task automatic check_reset_state();
        if (model.control.smp !== 1'b0 || model.control.latclk !== 1'b0 || model.control.up !== 9'd0
            || model.control.dn !== 9'd0 || model.control.data !== 10'd0 || model.control.data_valid !== 1'b0
            || model.control.chop_state !== 1'b0) begin
            failures++;
            $display("FAIL reset state at %0.3f ns: %b", $realtime, outputs());
        end
    endtask

    // Stop a bench whose logic has stalled, by simulated time
    initial begin
        #100000;
        failures++;
        $display("FAIL the reset sequence did not finish within 100 us");
        report();
    end

    task automatic report();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    endtask

    initial begin
        // Assert reset from power-up with the clock running
        rst_n = 1'bx;
        dcia_rst_n = 1'b0;
        #1;
        rst_n = 1'b0;
        #1;
        watching = 1'b1;
        check("at reset");
        check_reset_state();
        #400;
        check_reset_state();
        rst_n = 1'b1;
        dcia_rst_n = 1'b1;

        // Run five conversions, then reset during the bit cycles and again while sampling
        repeat (5) @(posedge data_valid);
        repeat (4) @(posedge model.control.latclk);
        #20;
        rst_n = 1'b0;
        #1;
        check("right after a reset in the bit cycles");
        check_reset_state();
        #300;
        rst_n = 1'b1;
        repeat (2) @(posedge data_valid);
        @(posedge model.control.smp);
        #50;
        rst_n = 1'b0;
        #1;
        check("right after a reset while sampling");
        check_reset_state();
        #200;
        rst_n = 1'b1;
        repeat (3) @(posedge data_valid);
        #100;
        report();
    end
endmodule
