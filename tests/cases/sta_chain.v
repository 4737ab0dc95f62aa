// Structural inverter/NAND2 chain for path correlation where only inv_1 and nand2_1 are
// characterised (near-threshold corners): already mapped, Yosys keeps the cells. Every
// NAND has one side input on b, so each stage is an arc the cell has (a NAND with both
// inputs on one net has no single-input arc: OpenSTA timed u5 B->Y with A held, -23..-29 %).
module sta_chain (input wire clk, input wire a, input wire b, output wire y);
    wire n1, n2, n3, n4, n5, n6, n7;
    sky130_fd_sc_hd__inv_1   u1 (.A(a),  .Y(n1));
    sky130_fd_sc_hd__nand2_1 u2 (.A(b),  .B(n1), .Y(n2));
    sky130_fd_sc_hd__inv_1   u3 (.A(n2), .Y(n3));
    sky130_fd_sc_hd__nand2_1 u4 (.A(b),  .B(n3), .Y(n4));
    sky130_fd_sc_hd__nand2_1 u5 (.A(b),  .B(n4), .Y(n5));
    sky130_fd_sc_hd__inv_1   u6 (.A(n5), .Y(n6));
    sky130_fd_sc_hd__nand2_1 u7 (.A(n6), .B(b),  .Y(n7));
    sky130_fd_sc_hd__inv_1   u8 (.A(n7), .Y(y));
endmodule
