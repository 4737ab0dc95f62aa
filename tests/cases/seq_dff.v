// 4-bit register with an active-low asynchronous reset: dfflibmap must map it onto dfrtp_1
module seq_dff(clk, rst_n, d, q);
  input clk, rst_n;
  input [3:0] d;
  output reg [3:0] q;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 4'b0;
    else q <= d;
endmodule
