* yovmin combinational characterisation: one session per cell and corner
* --- options
.option temp=${temp_C}
.option ${options}
* --- models and netlist
.lib "${model_lib}" ${section}
.include "${netlist}"
* --- DUT
X1 ${ports} ${subckt}
* --- loads
${loads}
* --- supplies
VVPWR vpwr 0 ${vdd}
VVPB vpb 0 ${vdd}
VVGND vgnd 0 0
VVNB vnb 0 0
* --- inputs (every point alters their PWL)
${sources}
* --- control: one block per point, results echoed as YOVMIN <name> <value>
.control
set noaskquit
${points}
quit
.endc
.end
