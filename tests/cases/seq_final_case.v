module seq_final_case (CLK,
    EN,
    Q,
    RST_N);
 input CLK;
 input EN;
 output Q;
 input RST_N;

 wire gclk;
 wire gate;
 wire gate_b;
 wire net1;
 wire \sync[0] ;
 wire _0_;

 sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(CLK),
    .GATE(gate),
    .GCLK(gclk));
 sky130_fd_sc_hd__dfrtp_1 \sync[0]$_DFF_PN0_  (.CLK(gclk),
    .D(net1),
    .RESET_B(RST_N),
    .Q(\sync[0] ));
 sky130_fd_sc_hd__dfrtp_1 \sync[1]$_DFF_PN0_  (.CLK(gclk),
    .D(\sync[0] ),
    .RESET_B(RST_N),
    .Q(Q));
 sky130_fd_sc_hd__xor2_1 _1_ (.A(\sync[0] ),
    .B(Q),
    .X(_0_));
 sky130_fd_sc_hd__xor2_1 _2_ (.A(net1),
    .B(\sync[0] ),
    .X(gate_b));
 sky130_fd_sc_hd__or2_1 _3_ (.A(_0_),
    .B(gate_b),
    .X(gate));
 sky130_fd_sc_hd__buf_1 input1 (.A(EN),
    .X(net1));
 sky130_fd_sc_hd__diode_2 ANTENNA_input1_A (.DIODE(EN));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_4 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_5 ();
 sky130_fd_sc_hd__decap_3 PHY_0 ();
 sky130_fd_sc_hd__decap_3 PHY_1 ();
 sky130_fd_sc_hd__decap_3 PHY_2 ();
 sky130_fd_sc_hd__decap_3 PHY_3 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_7 ();
 sky130_fd_sc_hd__fill_2 FILLER_1_3 ();
 sky130_fd_sc_hd__decap_8 FILLER_0_12 ();
endmodule
