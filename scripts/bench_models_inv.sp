* inv_1 propagation delays for the model-library comparison (scripts/bench_models.py)
* --- options
.option temp=${temp_C}
* --- models and DUT netlist
.lib ${model_lib} ${process}
.include ${netlist}
* --- DUT: ports A VGND VNB VPB VPWR Y (kit order)
X1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
* --- load
cl y vgnd ${load_F}
* --- sources: input rises at t_rise, falls at t_fall; full-swing ramp ${ramp_s} s
vgnd vgnd 0 0
vdd vpwr 0 ${vdd}
vin a 0 pwl(0 0 ${t_rise} 0 ${t_rise_end} ${vdd} ${t_fall} ${vdd} ${t_fall_end} 0)
.control
tran ${step_s} ${tstop_s}
meas tran cell_fall__A__Y trig v(a) val=${vin_th} rise=1
+ targ v(y) val=${vout_fall_th} fall=1
meas tran cell_rise__A__Y trig v(a) val=${vin_th_fall} fall=1
+ targ v(y) val=${vout_rise_th} rise=1
echo "YOVMIN cell_fall__A__Y $$&cell_fall__A__Y"
echo "YOVMIN cell_rise__A__Y $$&cell_rise__A__Y"
rusage all
.endc
.end
