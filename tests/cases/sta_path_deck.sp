* Path from r0/Q ^ to y[0] v
.include "/nonexistent/models.sp"
.include "path_1.subckt"
.tran 1e-13 1.55e-08

.print tran v(clk) v(r0/CLK) v(r0/Q) v(f0/A) v(f0/COUT) v(i0/A) v(i0/Y) v(y[0])

**************
* Input source
**************

v1 clk 0 pwl(
+0.000e+00 0.000e+00
+4.917e-10 0.000e+00
+5.083e-10 1.800e+00
+2.992e-09 1.800e+00
+3.008e-09 0.000e+00
+5.492e-09 0.000e+00
+5.508e-09 1.800e+00
+7.992e-09 1.800e+00
+8.008e-09 0.000e+00
+1.550e-08 0.000e+00
+)

*****************
* Stage instances
*****************

xstage1 clk r0/CLK stage1
xstage2 r0/CLK r0/Q f0/A stage2
xstage3 f0/A f0/COUT i0/A stage3
xstage4 i0/A i0/Y y[0] stage4

***************
* Stage subckts
***************

.subckt stage1 clk r0/CLK
* Net clk
* Net has no parasitics.
R1 clk r0/CLK 1.000e-04
.ends

.subckt stage2 r0/CLK r0/Q f0/A
* Gate r0 CLK -> Q
xr0 r0/CLK r0/D r0/RESET_B r0/VGND r0/VNB r0/VPB r0/VPWR r0/Q sky130_fd_sc_hd__dfrtp_1
v1 r0/D 0 1.800
v2 r0/RESET_B 0 0.000
v3 r0/VGND 0 0.000
v4 r0/VNB 0 0.000
v5 r0/VPB 0 1.800
v6 r0/VPWR 0 1.800

* Load pins
* Net q0
* Net has no parasitics.
R1 r0/Q f0/A 1.000e-04
.ends

.subckt stage3 f0/A f0/COUT i0/A
* Gate f0 A -> COUT
xf0 f0/A f0/B f0/CIN f0/VGND f0/VNB f0/VPB f0/VPWR f0/COUT f0/SUM sky130_fd_sc_hd__fa_1
v1 f0/B 0 0.000
v2 f0/CIN 0 0.000
v3 f0/VGND 0 0.000
v4 f0/VNB 0 0.000
v5 f0/VPB 0 1.800
v6 f0/VPWR 0 1.800

* Load pins
* Net c0
* Net has no parasitics.
R1 f0/COUT i0/A 1.000e-04
.ends

.subckt stage4 i0/A i0/Y y[0]
* Gate i0 A -> Y
xi0 i0/A i0/VGND i0/VNB i0/VPB i0/VPWR i0/Y sky130_fd_sc_hd__inv_1
v1 i0/VGND 0 0.000
v2 i0/VNB 0 0.000
v3 i0/VPB 0 1.800
v4 i0/VPWR 0 1.800

* Load pins
* Net y[0]
* Net has no parasitics.
R1 i0/Y y[0] 1.000e-04
.ends

.end
