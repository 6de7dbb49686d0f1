module ungated (clk,
    enable,
    q);
 input clk;
 input enable;
 output q;

 wire q_n;

 sg13g2_dfrbp_1 state (.RESET_B(enable),
    .Q(q),
    .D(q_n),
    .CLK(clk),
    .Q_N(q_n));
endmodule
