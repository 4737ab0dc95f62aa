* dfrtp-style flop: input pin charge per edge (capacitance) and supply current in the
* twelve (RESET_B, CLK, D, Q) states (leakage), in one transient
.lib "${model_lib}" ${section}
.include "${netlist}"
.option temp=${temp}
.temp ${temp}
.option method=gear abstol=1e-15 reltol=1e-4

VPWR vpwr 0 ${vdd}
VCLK clk 0 pwl(${clk_pwl})
VD d 0 pwl(${d_pwl})
VRB reset_b 0 pwl(${rb_pwl})
X1 ${inst} ${subckt}
CL q 0 ${cload}

.control
set noaskquit
tran ${tstep} ${tstop_cap} 0 ${tmax_cap}
${measures_cap}
destroy all
tran ${tstep} ${tstop} 0 ${tmax}
${measures_leak}
quit
.endc
.end
