module mapping (a, b, c, d, e, s, sum, carry, y, z);
  input a, b, c, d, e, s;
  output sum, carry, y, z;
  sky130_fd_sc_hd__a221oi_1 _1_ (
    .A1(a),
    .A2(b),
    .B1(c),
    .B2(d),
    .C1(e),
    .Y(y)
  );
  sky130_fd_sc_hd__mux2i_2 _2_ (
    .A0(e),
    .A1(d),
    .S(s),
    .Y(z)
  );
  sky130_fd_sc_hd__fa_1 adder (
    .A(a),
    .B(b),
    .CIN(c),
    .COUT(carry),
    .SUM(sum)
  );
endmodule
