module gated_buffered (clk,
    enable,
    q);
 input clk;
 input enable;
 output q;

 wire clk_buffered;
 wire gclk;
 wire q_n;

 sg13g2_inv_1 clkload0 (.A(clk),
    .Y(clk_buffered));
 sg13g2_lgcp_1 clock_gate (.GATE(enable),
    .CLK(clk),
    .GCLK(gclk));
 sg13g2_dfrbp_1 state (.RESET_B(enable),
    .Q(q),
    .D(q_n),
    .CLK(gclk),
    .Q_N(q_n));
endmodule
