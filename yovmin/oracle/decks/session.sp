* yovmin oracle session: ${title}
* --- options (gmin: see dut.GMIN_S)
.option temp=${temp} gmin=${gmin} reltol=1e-4
* --- models and netlist
.lib "${model_lib}" ${section}
.include "${netlist}"
* --- DUT and load
${dut}
${loads}
* --- supplies and inputs (every block alters the inputs' PWL)
vdd vdd 0 ${vdd}
${sources}
* --- one block per measurement, results echoed as ORACLE <name> <value>
.control
set noaskquit
${blocks}
quit
.endc
.end
