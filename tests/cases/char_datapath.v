// Small datapath for mapping checks: a 16-bit ripple full-adder chain, 2:1 muxes,
// an xnor equality comparator and some random logic (a few hundred gates).
module char_datapath(a, b, c, s, cin, sum, cout, m, eq, x, r);
  input  [15:0] a, b, c, s;
  input         cin;
  output [15:0] sum, m, x, r;
  output        cout, eq;
  wire   [16:0] carry;
  assign carry[0] = cin;
  genvar i;
  generate
    for (i = 0; i < 16; i = i + 1) begin : bit
      assign sum[i]      = a[i] ^ b[i] ^ carry[i];
      assign carry[i+1]  = (a[i] & b[i]) | (a[i] & carry[i]) | (b[i] & carry[i]);
      assign m[i]        = s[i] ? b[i] : c[i];
      assign x[i]        = ~(a[i] ^ c[i]);
      assign r[i]        = ~((a[i] & s[i]) | (b[(i+3)%16] & ~c[(i+5)%16]) | ~(s[(i+7)%16] | a[(i+1)%16]));
    end
  endgenerate
  assign cout = carry[16];
  assign eq   = &x;
endmodule
