module filled (a,
    y);
 input a;
 output y;

 sg13g2_inv_1 inverter (.A(a),
    .Y(y));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_fill_1 FILLER_0_2 ();
endmodule
