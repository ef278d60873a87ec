module mapping(a, b, clk, rst_n, y, q);
  input a;
  input b;
  input clk;
  input rst_n;
  output y;
  output [1:0] q;
  wire [1:0] q;
  wire n1;
  sky130_fd_sc_hd__nand2_1 u1 (
    .Y(n1),
    .B(b),
    .A(a)
  );
  sky130_fd_sc_hd__dfrtp_1 u2 (
    .Q(q[1]),
    .RESET_B(rst_n),
    .D(n1),
    .CLK(clk)
  );
  sky130_fd_sc_hd__inv_1 u3 (
    .Y(q[0]),
    .A(n1)
  );
  assign y = n1;
endmodule
