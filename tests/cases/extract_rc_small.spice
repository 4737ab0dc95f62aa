* yovmin test case: a hand-written RC netlist in Magic's extresist style (inverter).
* Y is split into Y, Y.n0, Y.t0, Y.t1 by parasitic R; A into A, A.n0, A.t0, A.t1.
.subckt tiny_inv A VGND VNB VPB
+ VPWR Y
X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 Y.n0 Y.t1 235.56
R1 Y Y.t0 152.889
R2 Y Y.n0 2.22659
R3 A.n0 A.t1 230.576
R4 A A.n0 158.667
R5 A.n0 A.t0 158.275
C0 A Y 0.0476f
C1 Y.t0 VNB 0.04449f
.ends
