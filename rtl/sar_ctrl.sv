// Himmel-SAR conversion control
`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic       valid,
    output logic       smp,
    output logic       smpb,
    output logic       zero,
    output logic       zerob,
    output logic       chop,
    output logic       chopb,
    output logic       prst,
    output logic       prstb,
    output logic       win,
    output logic       winb,
    output logic       latclk,
    output logic [8:0] up,
    output logic [8:0] dn,
    output logic [9:0] data,
    output logic       data_valid,
    output logic       chop_state
);

    localparam int LAST = 11;

    logic [3:0] phase;
    logic [3:0] phase_next;
    logic       first_r0;
    logic       in_phase0;
    logic       in_phase1;
    logic       latch_enable;
    logic       clear_n;
    logic       started;
    logic [8:0] up_q;
    logic [8:0] dn_q;
    logic       lsb_q;

    // Count the twelve cycles of a conversion
    assign phase_next = (phase == LAST) ? 4'd0 : phase + 4'd1;
    assign first_r0   = (phase_next == 4'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= LAST;
            in_phase0    <= 1'b0;
            in_phase1    <= 1'b0;
            smp          <= 1'b0;
            latch_enable <= 1'b0;
            clear_n      <= 1'b0;
            chop         <= 1'b0;
            started      <= 1'b0;
            data         <= '0;
            data_valid   <= 1'b0;
            chop_state   <= 1'b0;
        end else begin
            phase        <= phase_next;
            in_phase0    <= first_r0;
            in_phase1    <= (phase_next == 4'd1);
            smp          <= (phase_next <= 4'd1);
            latch_enable <= (phase_next >= 4'd2);
            clear_n      <= !first_r0;
            if (phase_next == 4'd2)
                started <= 1'b1;

            // Load the result at r0 and flip the choppers
            if (first_r0) begin
                chop <= !chop;
                if (started) begin
                    data       <= {dn_q, lsb_q};
                    data_valid <= 1'b1;
                    chop_state <= chop;
                end
            end else begin
                data_valid <= 1'b0;
            end
        end
    end

    // Store each decision on the comparator's valid edge
    // The pointer moved a half cycle before valid rises, so it is stable here.
    always_ff @(posedge valid or negedge clear_n) begin
        if (!clear_n) begin
            up_q  <= '0;
            dn_q  <= '0;
            lsb_q <= 1'b0;
        end else begin
            for (int bit_index = 1; bit_index <= 9; bit_index++) begin
                if (phase == 4'(LAST - bit_index)) begin
                    up_q[bit_index-1] <= !dec;
                    dn_q[bit_index-1] <= dec;
                end
            end
            if (phase == 4'(LAST))
                lsb_q <= dec;
        end
    end

    // Derive the half-cycle controls from the clock
    assign latclk = latch_enable & ~clk;
    assign win    = in_phase0 & ~clk;
    assign zero   = in_phase0;
    assign prst   = valid | (in_phase0 & clk) | in_phase1;

    // Drive the complements
    assign smpb  = ~smp;
    assign zerob = ~zero;
    assign chopb = ~chop;
    assign prstb = ~prst;
    assign winb  = ~win;

    // Switch the CDAC from the stored decisions
    assign up = up_q;
    assign dn = dn_q;

endmodule
