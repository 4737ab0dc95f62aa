* inv_1 with a transient window far too short for the fall delay at 0.3 V
.option temp=25
.lib ${model_lib} tt
.include ${netlist}
X1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
vdd vpwr 0 0.3
vin a 0 pwl(0 0 100p 0 150p 0.3)
cl y 0 5f
.control
tran 1p 400p
meas tran cell_fall__A__Y trig v(a) val=0.15 rise=1 targ v(y) val=0.15 fall=1
echo "YOVMIN cell_fall__A__Y $$&cell_fall__A__Y"
.endc
.end
