* yovmin iv_sweep: Id over Vgs and Vds of one sky130 device, one session per device and temperature
* ---------------------------------------------------------------- options
.option temp=${temp_C}
.option scale=1.0u
* gmin 1e-15 S: the default 1e-12 S shunt carries more current than a subthreshold pFET at 0.1 V and -40 C
.option gmin=${gmin}
* ---------------------------------------------------------------- models
.lib "${model_lib}" ${corner}
* ---------------------------------------------------------------- device
* source and bulk at 0 (Vbs = 0 as in inv_1); for a pFET the gate and drain go negative (sign = -1)
X1 d g 0 0 sky130_fd_pr__${device} w=${w_um} l=${l_um}
* ---------------------------------------------------------------- sources
Vg g 0 0
Vd d 0 0
* ---------------------------------------------------------------- control
.control
alter vd dc=${vds_ref}
alter vg dc=0
op
let vth = @m.x1.msky130_fd_pr__${device}[vth]
echo "YOVMIN vth_V $$&vth"
dc vg 0 ${vg_stop} ${vg_step} vd 0 ${vd_stop} ${vd_step}
let id = ${sign}*(-i(vd))
wrdata iv.dat id
let npts = length(id)
echo "YOVMIN points $$&npts"
.endc
.end
