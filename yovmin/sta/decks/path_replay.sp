* yovmin path replay
* --- options
.option temp=${temp_C}
.lib "${model_lib}" ${model_section}
* --- cell netlists (${netlist_kind})
${includes}
* --- path (OpenSTA write_path_spice, fixed by yovmin.sta.pathspice)
${path}
* --- loads OpenSTA does not write
${loads}
* --- control
.control
set noaskquit
tran ${tstep} ${tstop} 0 ${tmax}
${measures}
.endc
.end
