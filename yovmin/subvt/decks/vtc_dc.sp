* yovmin vtc_dc: DC transfer curves of one inverter at several supplies, one session
* ---------------------------------------------------------------- options
.option temp=${temp_C}
.option scale=1.0u
* gmin 1e-15 S as in iv_sweep.sp: the default 1e-12 S shunt rivals subthreshold currents
.option gmin=${gmin}
* ---------------------------------------------------------------- models
.lib "${model_lib}" ${corner}
.include "${netlist}"
* ---------------------------------------------------------------- DUT (kit port order A VGND VNB VPB VPWR Y)
X1 a 0 0 vpwr vpwr y ${subckt}
* ---------------------------------------------------------------- sources
* input = x * VDD, so one normalised sweep of x serves every supply
Vdd vpwr 0 0.1
Vx x 0 0
Bin a 0 V = v(x)*v(vpwr)
* ---------------------------------------------------------------- control
.control
let ncurves = 0
foreach vsup ${supplies_V}
  alter vdd dc=$$vsup
  dc vx 0 1 ${x_step}
  wrdata vtc_{$$vsup}.dat v(a) v(y)
  let ncurves = ncurves + 1
end
echo "YOVMIN curves $$&ncurves"
.endc
.end
