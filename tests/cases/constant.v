module constant(a, y, z);
  input a;
  output y;
  output z;
  wire tie;
  sky130_fd_sc_hd__nand2_1 u1 (
    .A(a),
    .B(1'h1),
    .Y(y)
  );
  sky130_fd_sc_hd__nor2_1 u2 (
    .A(tie),
    .B(a),
    .Y(z)
  );
  assign tie = 1'b0;
endmodule
