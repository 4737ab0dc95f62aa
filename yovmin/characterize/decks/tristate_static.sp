* tristate buffer: input charge per edge of A (enabled) and TE_B (A low), then the
* operating-point supply current in the four (A, TE_B) states for leakage
.lib "${model_lib}" ${section}
.include "${netlist}"
.option temp=${temp}
.temp ${temp}
.option method=gear abstol=1e-15 reltol=1e-4

VPWR vpwr 0 ${vdd}
VA a 0 pwl(${a_pwl})
VTE te_b 0 pwl(${te_pwl})
X1 ${inst} ${subckt}
CL z 0 ${cload}

.control
set noaskquit
tran ${tstep} ${tstop_cap} 0 ${tmax_cap}
meas tran q_rise_a integ i(va) from=${w1} to=${w2}
meas tran q_fall_a integ i(va) from=${w2} to=${w3}
meas tran q_rise_te_b integ i(vte) from=${w3} to=${w4}
meas tran q_fall_te_b integ i(vte) from=${w4} to=${w5}
echo "YOVMIN q_rise_a $$&q_rise_a"
echo "YOVMIN q_fall_a $$&q_fall_a"
echo "YOVMIN q_rise_te_b $$&q_rise_te_b"
echo "YOVMIN q_fall_te_b $$&q_fall_te_b"
destroy all
* leakage: operating point in each (A, TE_B) state.  A transient average does not settle:
* disabled, Z floats on the load with pA currents (tau ~ C V / I ~ ms); measured at 1.8 V
* schematic after 200 ns: 0.076 and 1.35 nW vs 0.017 and 0.014 nW at the operating point
alter @va[pwl] = [ 0 0 1 0 ]
alter @vte[pwl] = [ 0 0 1 0 ]
op
let i_0 = i(vpwr)
echo "YOVMIN i_0 $$&i_0"
alter @va[pwl] = [ 0 ${vdd} 1 ${vdd} ]
op
let i_1 = i(vpwr)
echo "YOVMIN i_1 $$&i_1"
alter @vte[pwl] = [ 0 ${vdd} 1 ${vdd} ]
op
let i_2 = i(vpwr)
echo "YOVMIN i_2 $$&i_2"
alter @va[pwl] = [ 0 0 1 0 ]
op
let i_3 = i(vpwr)
echo "YOVMIN i_3 $$&i_3"
quit
.endc
.end
