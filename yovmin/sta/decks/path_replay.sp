* yovmin path replay
* --- options
.option temp=${temp_C}
* the characterisation decks' options: with ngspice's default gmin (1e-12 S) the replay of
* fault_nand3_chain at 0.25 V ran 19 % fast (3.65 ms against 4.52 ms with 1e-15 S)
.option reltol=1e-4 gmin=1e-15
.lib "${model_lib}" ${model_section}
* --- cell netlists (${netlist_kind})
${includes}
* --- path (OpenSTA write_path_spice, fixed by yovmin.sta.pathspice)
${path}
* --- loads OpenSTA does not write
${loads}
* --- initial conditions (a tristate output released before its enable edge starts at the opposite rail)
${initial}
* --- control
.control
set noaskquit
tran ${tstep} ${tstop} 0 ${tmax}
${measures}
.endc
.end
