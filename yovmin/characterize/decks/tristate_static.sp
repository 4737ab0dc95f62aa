* tristate buffer: input charge per edge of A (enabled) and TE_B (A low), then the
* supply current in the four (A, TE_B) states for leakage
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
tran ${tstep} ${tstop} 0 ${tmax}
meas tran i_0 avg i(vpwr) from=${l0a} to=${l0b}
meas tran i_1 avg i(vpwr) from=${l1a} to=${l1b}
meas tran i_2 avg i(vpwr) from=${l2a} to=${l2b}
meas tran i_3 avg i(vpwr) from=${l3a} to=${l3b}
echo "YOVMIN i_0 $$&i_0"
echo "YOVMIN i_1 $$&i_1"
echo "YOVMIN i_2 $$&i_2"
echo "YOVMIN i_3 $$&i_3"
quit
.endc
.end
