module sar_ctrl (clk, dec, valid, q);
 input clk;
 input dec;
 input valid;
 output q;

 sky130_fd_sc_hd__buf_6 _110_ (.A(dec),
    .X(_020_));
 sky130_fd_sc_hd__mux2_2 _149_ (.A0(q),
    .A1(_020_),
    .S(_031_),
    .X(_021_));
 sky130_fd_sc_hd__dfrtp_1 \lsb_q$_DFFE_PN0P_  (.D(_021_),
    .Q(q),
    .RESET_B(net53),
    .CLK(valid));
 sky130_fd_sc_hd__a211o_1 _086_ (.A1(zero),
    .A2(clk),
    .B1(valid),
    .C1(_001_),
    .X(prst));
endmodule
