* yovmin oracle: input capacitance by small-signal AC at DC bias points (${title})
* C(V) = -Im(I_source) / (2 pi f) at each bias; C = (1/VDD) * integral of C(V) dV over 0..VDD,
* the charge an input edge moves (gate charge is a state function of the terminal voltages).
* --- options (gmin: see dut.GMIN_S)
.option temp=${temp} gmin=${gmin}
* --- models and netlist
.lib "${model_lib}" ${section}
.include "${netlist}"
* --- DUT and load
${dut}
${loads}
* --- supplies and inputs (DC; the pin under test carries the AC stimulus)
vdd vdd 0 ${vdd}
${sources}
${nodesets}
* --- one block per bias point, results echoed as ORACLE <name> <value>
.control
set noaskquit
${blocks}
quit
.endc
.end
