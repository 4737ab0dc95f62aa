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
* vntol ${vntol} V (default 1e-6 V): at -40 C nand3_1 in state !A&!B&C (its stack node
* a_193_47 between two off nfets) did not meet the default: at tt_n40C_0v45 it failed gmin and
* source stepping and fell back to a transient op (-0.20 nW); so did 0.35 V (same state and
* !A&!B&!C) and 0.30 V (A&!B&!C).  With 1e-5 V every state of 0.45/0.40/0.35/0.30 V
* converges; where both converge in a fresh session the default and 1e-5 V agree within
* 0.1 % (nand3_1 0.45 V, eight states) and 1e-4 V within 0.2 %.  The ops run in sequence,
* each starting from the last: at the default, four states after the fallback read 1.7-6.5 %
* low (!A&B&!C 4.13 vs 4.42e-9 nW), at 1e-5 V they agree with fresh sessions within 0.1 %.
* Read on the return side, VDD * (I(VGND) + I(VNB)): the supply-side currents carry a
* floating-point floor set by node voltages near VDD (resolution eps * VDD through the extracted
* metal resistors): nand2_1 tt_n40C_0v60 read I(VPWR) = -2.22045e-16 A (2^-52) and I(VPB) =
* -1.51788e-17 A in every input state, while I(VGND) resolved 1.06e-17 A (inputs low) and
* 4.38e-17 A (A high, B low).  Both sides are echoed so the reader checks KCL where the supply
* side is above its floor.
option gmin=${gmin} itl1=1000 vntol=${vntol}
op
let ${name}_g1 = ${vdd} * (i(vvgnd) + i(vvnb)) * 1e9
let ${name}_s1 = -${vdd} * (i(vvpwr) + i(vvpb)) * 1e9
set ${name}_g1 = "$$&${name}_g1"
set ${name}_s1 = "$$&${name}_s1"
option gmin=${gmin10} itl1=1000 vntol=${vntol}
op
let ${name} = (10 * $$${name}_g1 - ${vdd} * (i(vvgnd) + i(vvnb)) * 1e9) / 9
let ${name}_supply = (10 * $$${name}_s1 + ${vdd} * (i(vvpwr) + i(vvpb)) * 1e9) / 9
echo "YOVMIN ${name}_supply $$&${name}_supply"
echo "YOVMIN ${name} $$&${name}"
destroy all
