* yovmin oracle session: ${title}
* --- options (gmin: see dut.GMIN_S)
.option temp=${temp} gmin=${gmin} ${options}
* --- models and netlist
.lib "${model_lib}" ${section}
.include "${netlist}"
* --- DUT and load
${dut}
cq q 0 1e-15
* --- supply and inputs (every block alters the load and the three PWLs)
vdd vdd 0 ${vdd}
vclk clk 0 pwl(0 0 1 0)
vd d 0 pwl(0 0 1 0)
vreset_b reset_b 0 pwl(0 0 1 0)
* --- one block per transient, results echoed as ORACLE <name> <value>
.control
set noaskquit
${blocks}
quit
.endc
.end
