module two_cells (clk,
    d,
    q);
 input clk;
 input d;
 output q;

 wire d_n;
 wire [1:0] spare;

 // pins in another order than the cells' SPICE ports
 sg13g2_dfrbp_1 \state$_DFF_PP0_  (.RESET_B(1'b1),
    .Q(q),
    .D(d_n),
    .CLK(clk),
    .Q_N());
 (* keep *)
 sg13g2_inv_1 inverter (.A(d),
    .Y(d_n));
endmodule
