module mapping (a, b, c, d, e, f, s, sum, carry, y, z, w, n, t);
  input a, b, c, d, e, f, s;
  output sum, carry, y, z, w, n, t;

  // abc maps neither a full adder nor a three-state buffer, so the design names both cells
  sky130_fd_sc_hd__fa_1 adder (.A(a), .B(b), .CIN(c), .SUM(sum), .COUT(carry));
  sky130_fd_sc_hd__ebufn_2 driver (.A(b), .TE_B(f), .Z(t));

  assign y = ~((a & b) | (c & d) | e);
  assign z = ~(s ? d : e);
  assign w = ~(a & b) & (c | d);
  assign n = ~f;
endmodule
