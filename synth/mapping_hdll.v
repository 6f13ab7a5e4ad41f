module mapping (a, b, c, d, e, f, s, sum, carry, y, z, w, n, t);
  input a, b, c, d, e, f, s;
  output sum, carry, y, z, w, n, t;

  // abc maps no three-state buffer, so the design names the cell; hdll has no full adder, so abc maps the sum and
  // the carry onto the twins
  sky130_fd_sc_hdll__ebufn_2 driver (.A(b), .TE_B(f), .Z(t));

  assign sum = a ^ b ^ c;
  assign carry = (a & b) | (c & (a ^ b));
  assign y = ~((a & b) | (c & d) | e);
  assign z = ~(s ? d : e);
  assign w = ~(a & b) & (c | d);
  assign n = ~f;
endmodule
