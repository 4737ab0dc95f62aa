* yovmin reference FO4: inv_1 driven by two inv_1 shaping stages, loaded by four inv_1
* --- options
.option temp=${temp_C}
.option reltol=1e-4 noinit gmin=1e-15
* --- models and netlist
.lib "${model_lib}" ${section}
.include "${netlist}"
* --- shaping stages, DUT, fan-out of four (ports: ${ports})
XS1 a vgnd vgnd vpwr vpwr b ${subckt}
XS2 b vgnd vgnd vpwr vpwr c ${subckt}
XDUT c vgnd vgnd vpwr vpwr y ${subckt}
XL1 y vgnd vgnd vpwr vpwr o1 ${subckt}
XL2 y vgnd vgnd vpwr vpwr o2 ${subckt}
XL3 y vgnd vgnd vpwr vpwr o3 ${subckt}
XL4 y vgnd vgnd vpwr vpwr o4 ${subckt}
* --- supplies
VVPWR vpwr 0 ${vdd}
VVGND vgnd 0 0
* --- input: rises at t0 (y falls), falls at t1 (y rises)
VA a 0 pwl(0 0 ${t0} 0 ${t0_end} ${vdd} ${t1} ${vdd} ${t1_end} 0)
* --- control
.control
set noaskquit
tran ${tstep} ${tstop} 0 ${tstep}
meas tran rise_transition trig v(y) val=${vlo} rise=1 td=${t1} targ v(y) val=${vhi} rise=1 td=${t1}
meas tran fall_transition trig v(y) val=${vhi} fall=1 td=${t0} targ v(y) val=${vlo} fall=1 td=${t0}
meas tran cell_rise trig v(c) val=${vmid} fall=1 td=${t1} targ v(y) val=${vmid} rise=1 td=${t1}
meas tran cell_fall trig v(c) val=${vmid} rise=1 td=${t0} targ v(y) val=${vmid} fall=1 td=${t0}
echo "YOVMIN rise_transition $$&rise_transition"
echo "YOVMIN fall_transition $$&fall_transition"
echo "YOVMIN cell_rise $$&cell_rise"
echo "YOVMIN cell_fall $$&cell_fall"
quit
.endc
.end
