// register-to-register path through dfrtp_1 (with an ebufn_2 on the way) for OpenSTA setup/hold checks
module seq_reg2reg(clk, rst_n, d, en_n, q);
  input clk, rst_n, d, en_n;
  output q;
  wire q1, z;
  sky130_fd_sc_hd__dfrtp_1 r1 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q1));
  sky130_fd_sc_hd__ebufn_2 b1 (.A(q1), .TE_B(en_n), .Z(z));
  sky130_fd_sc_hd__dfrtp_1 r2 (.CLK(clk), .D(z), .RESET_B(rst_n), .Q(q));
endmodule
