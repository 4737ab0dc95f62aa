// Small combinational design for the CI path-correlation check: an 8-bit magnitude
// comparator and an AND-parity tree, timed from input ports to output ports (the
// clock port only carries the SDC clock the port delays refer to).
module sta_comb (
    input  wire       clk,
    input  wire [7:0] a,
    input  wire [7:0] b,
    output wire       gt,
    output wire       par
);
    assign gt  = a > b;
    assign par = ^(a & b);
endmodule
