module toggle (clk,
    q,
    rst_n);
 input clk;
 output q;
 input rst_n;

 wire _0_;
 wire \state[0] ;
 wire net1;

 // next state
 sg13g2_nand2_1 _1_ (.Y(_0_),
    .B(net1),
    .A(\state[0] ));
 sg13g2_tiehi \state[0]$_DFF_PN0__1  (.L_HI(net1));
 sg13g2_dfrbp_1 \state[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_0_),
    .Q(\state[0] ),
    .Q_N(),
    .CLK(clk));
 sg13g2_inv_1 _2_ (.Y(q),
    .A(\state[0] ));
endmodule
