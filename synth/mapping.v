module mapping (a, b, c, d, e, f, s, sum, carry, y, z, w, n);
  input a, b, c, d, e, f, s;
  output sum, carry, y, z, w, n;

  // abc does not map a full adder, so the design names the cell. ebufn_2 is not characterised yet, so the design
  // does not instantiate it.
  sky130_fd_sc_hd__fa_1 adder (.A(a), .B(b), .CIN(c), .SUM(sum), .COUT(carry));

  assign y = ~((a & b) | (c & d) | e);
  assign z = ~(s ? d : e);
  assign w = ~(a & b) & (c | d);
  assign n = ~f;
endmodule
