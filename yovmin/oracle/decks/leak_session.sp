* yovmin oracle: leakage per input state from DC operating points (${title})
* P = VDD * (current the vdd source delivers): the supply side, VPWR and VPB both on node vdd.
* --- options (gmin: see leak.py)
.option temp=${temp} gmin=${gmin} abstol=${abstol} vntol=${vntol}
* --- models and netlist
.lib "${model_lib}" ${section}
.include "${netlist}"
* --- DUT
${dut}
* --- supplies and inputs
vdd vdd 0 ${vdd}
vgnd vgnd 0 0
${sources}
* --- one operating point per state and gmin, results echoed as ORACLE <name> <value>
.control
set noaskquit
${blocks}
quit
.endc
.end
