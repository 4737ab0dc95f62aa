* --- leakage ${tag}: two operating points, at gmin ${gmin} S and 10x that, extrapolated to gmin = 0
${alters}
* Every junction carries gmin, so each rail current is I0 + k * gmin (linear: nand2_1
* tt_n40C_0v60 !A&!B, I(VNB) 9.74e-20 / 7.02e-19 / 6.73e-18 A at gmin 1e-19 / 1e-18 / 1e-17 S);
* I0 = (10 I(gmin) - I(10 gmin)) / 9.  gmin 1e-18 S, not lower: at tt_n40C_0v45 nand2_1 !A&!B
* failed every operating-point method at 1e-19 and 1e-20 S (ngspice fell back to a transient
* op reading -0.8 nW); extrapolated from the 1e-18/1e-17 pair the output-low state A&B at 0.60 V
* reads 1.12e-19 A, the same as from the 1e-19/1e-18 pair (1.125e-19 A), where the plain 1e-20 S
* reading was set by gmin.  itl1=1000 (default 100): nand3_1 at ss_n40C_1v60 with all inputs low
* fell back to a transient op (-279 nW) without it.
* Runs on the R-shorted, C-free netlist (extract.dc_netlist) at vntol ${vntol} V (default 1e-6).
* At -40 C a node between two off devices (nand3_1 a_193_47 with A, B low; o2bb2ai_1
* a_478_297, the pfet pair of B1 and B2 with both high) has a conductance near gmin, and the
* extracted resistors put up to 44 S (0.023 Ohm) into the same matrix: Newton's updates there stay
* above the default tolerance and the op falls back to a transient op, a non-DC state
* (nand3_1 tt_n40C_0v45 !A&!B&C -0.20 nW; o2bb2ai_1 tt_n40C_0v60 B1=B2=0 states -12.4 nW).
* On the R+C netlist even converged states depend on the state before (ops start from it):
* o2bb2ai_1 !A1_N&!A2_N&B1&!B2 read 6.77-7.01e-9 nW over vntol 1e-6..1e-3 (shorted: 6.54e-9),
* and at 1e-3 V three of its four B1&B2 states read 3-20 % above the shorted netlist's.  Shorted, at vntol 1e-3 V all sixteen
* o2bb2ai_1 states and all eight nand3_1 states converge, a session per state gives the same
* values to all six digits as one session for all, and they agree within 0.10 % (o2bb2ai_1,
* 13 states) and 0.14 % (nand3_1, 8 states) with the default vntol where that converges; at
* 1e-4 V o2bb2ai_1 !A1_N&!A2_N&B1&B2 still fell back.  Newton converges quadratically, so its
* last update, not vntol, sets the error.
* itl1=10000: a21oi_2 extracted at ss_n40C_1v28, !A1&!A2&!B1, still failed dynamic gmin, true
* gmin and source stepping at 1e-18 S with itl1=1000 on the R+C netlist (transient op, -94.7 nW);
* with 10000 plain Newton converged at both gmins (I(VGND) 7.599e-17 / 7.580e-17 A).
* Read on the return side, VDD * (I(VGND) + I(VNB)): the supply-side currents carry a
* floating-point floor set by node voltages near VDD (resolution eps * VDD through the extracted
* metal resistors): nand2_1 tt_n40C_0v60 read I(VPWR) = -2.22045e-16 A (2^-52) and I(VPB) =
* -1.51788e-17 A in every input state, while I(VGND) resolved 1.06e-17 A (inputs low) and
* 4.38e-17 A (A high, B low).  Both sides are echoed so the reader checks KCL where the supply
* side is above its floor.
option gmin=${gmin} itl1=10000 vntol=${vntol}
op
let ${name}_g1 = ${vdd} * (i(vvgnd) + i(vvnb)) * 1e9
let ${name}_s1 = -${vdd} * (i(vvpwr) + i(vvpb)) * 1e9
set ${name}_g1 = "$$&${name}_g1"
set ${name}_s1 = "$$&${name}_s1"
option gmin=${gmin10} itl1=10000 vntol=${vntol}
op
let ${name} = (10 * $$${name}_g1 - ${vdd} * (i(vvgnd) + i(vvnb)) * 1e9) / 9
let ${name}_supply = (10 * $$${name}_s1 + ${vdd} * (i(vvpwr) + i(vvpb)) * 1e9) / 9
echo "YOVMIN ${name}_supply $$&${name}_supply"
echo "YOVMIN ${name} $$&${name}"
destroy all
