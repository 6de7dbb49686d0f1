module missing (a,
    b,
    s,
    y);
 input a;
 input b;
 input s;
 output y;

 sg13g2_mux2_1 select (.A0(a),
    .A1(b),
    .S(s),
    .X(y));
endmodule
