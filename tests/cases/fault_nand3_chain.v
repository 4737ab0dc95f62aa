// Gate-level case for the planted nand3_1 fault at a supply where Yosys cannot map (only
// inv_1 and nand3_1 are characterised there): x enters three nand3_1 by pin C, each followed
// by an inv_1; the side inputs s1, s2 are ports (write_path_spice holds them sensitising).
// clk only carries the SDC clock the port delays refer to.
module fault_nand3_chain (
    input  wire clk,
    input  wire x,
    input  wire s1,
    input  wire s2,
    output wire y
);
    wire n1, n2, n3, n4, n5;
    sky130_fd_sc_hd__nand3_1 u1 (.A(s1), .B(s2), .C(x),  .Y(n1));
    sky130_fd_sc_hd__inv_1   u2 (.A(n1), .Y(n2));
    sky130_fd_sc_hd__nand3_1 u3 (.A(s1), .B(s2), .C(n2), .Y(n3));
    sky130_fd_sc_hd__inv_1   u4 (.A(n3), .Y(n4));
    sky130_fd_sc_hd__nand3_1 u5 (.A(s1), .B(s2), .C(n4), .Y(n5));
    sky130_fd_sc_hd__inv_1   u6 (.A(n5), .Y(y));
endmodule
