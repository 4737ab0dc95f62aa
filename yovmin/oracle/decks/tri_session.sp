* yovmin oracle tristate session: ${title}
* --- options (gmin: see dut.GMIN_S)
.option temp=${temp} gmin=${gmin} reltol=1e-4
* --- models and netlist
.lib "${model_lib}" ${section}
.include "${netlist}"
* --- DUT and its output load
${dut}
cz z 0 1e-15
* --- Z's test element: a conductance v(gz) (S) to the level v(lz) (V), exactly no current
* --- while v(gz) = 0.  The enable hold (let go before the TE_B edge), the disable test
* --- load's pull resistor, and nothing in the data and leakage blocks.
bz z 0 i = v(gz) * (v(z) - v(lz))
vgz gz 0 pwl(0 0 1 0)
vlz lz 0 pwl(0 0 1 0)
* --- supply and inputs (every block alters the PWLs)
vdd vdd 0 ${vdd}
va a 0 pwl(0 0 1 0)
vte_b te_b 0 pwl(0 0 1 0)
* --- one block per measurement, results echoed as ORACLE <name> <value>
.control
set noaskquit
${blocks}
quit
.endc
.end
