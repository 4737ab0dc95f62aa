* sigma Vth: ${count} instances of each device, one operating point, one mismatch draw each
* --- options
.option temp=${temp_C}
.option seed=${seed}
* --- models
.lib "${model_lib}" tt_mm
* --- devices: nfet drain at +${vds} V, pfet drain at -${vds} V from its source, gates at |Vgs| = ${vgs} V
${device_lines}
* --- sources
vdn dn 0 ${vds}
vgn gn 0 ${vgs}
vsp sp 0 ${vsrc}
vdp dp 0 ${vdp}
vgp gp 0 ${vgp}
.control
op
${probe_lines}
.endc
.end
