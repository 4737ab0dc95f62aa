// yovmin default correlation design: registered adder / xnor / mux datapath
// with a tristate output enable.  Every register has an active-low async
// reset so that it maps onto dfrtp_1; the output enable maps onto ebufn_2.
module sta_datapath #(parameter W = 12) (
    input  wire         clk,
    input  wire         rst_n,
    input  wire [W-1:0] a,
    input  wire [W-1:0] b,
    input  wire [W-1:0] c,
    input  wire         op,
    input  wire         sel,
    input  wire         oe,
    output wire [W-1:0] y
);
    reg [W-1:0] ra, rb, rc, r1, q;
    reg         rop, rsel, roe;
    wire [W-1:0] s1 = rop ? (ra + rb) : (ra ~^ rb);
    wire [W-1:0] s2 = rsel ? (r1 + rc) : (r1 ^ rc);

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ra <= 0; rb <= 0; rc <= 0; r1 <= 0; q <= 0;
            rop <= 0; rsel <= 0; roe <= 0;
        end else begin
            ra <= a; rb <= b; rc <= c; rop <= op; rsel <= sel; roe <= oe;
            r1 <= s1;
            q <= s2;
        end

    assign y = roe ? q : {W{1'bz}};
endmodule
