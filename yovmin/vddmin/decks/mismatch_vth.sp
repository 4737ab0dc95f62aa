* sigma Vth: ${count} instances of each device, one operating point, one mismatch draw each
* --- options
.option temp=${temp_C}
.option seed=${seed}
* gmin ${gmin} S (ngspice default 1e-12 S): the default shunt on every junction rivals the
* subthreshold currents near VDDmin (measured: 11-stage chain 190 -> 136 mV at 25 C, 438 -> 269 mV at -40 C)
.option gmin=${gmin}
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
