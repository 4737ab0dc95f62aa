* yovmin oracle figure: ${title}
* --- options (gmin: see dut.GMIN_S); no .option seed, which would make every reset draw the same devices
.option temp=${temp} gmin=${gmin} reltol=1e-4
* --- models: the section with per-instance agauss mismatch, and the cell's netlist
.lib "${model_lib}" ${section}
.include "${netlist}"
* --- DUT, load, supply, inputs (every edge alters the inputs' PWL)
${dut}
cload ${out} 0 ${cload}
vdd vdd 0 ${vdd}
${sources}
* --- setseed once; each sample block starts with reset (re-parses the deck: every agauss drawn anew)
.control
set noaskquit
setseed ${seed}
${blocks}
quit
.endc
.end
