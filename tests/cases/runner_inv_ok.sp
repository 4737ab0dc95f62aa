* inv_1 fall delay at 1.8 V, 5 fF: a deck that must succeed
.option temp=25
.lib ${model_lib} tt
.include ${netlist}
X1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
vdd vpwr 0 1.8
vin a 0 pwl(0 0 100p 0 150p 1.8)
cl y 0 5f
.control
tran 1p 1n
meas tran cell_fall__A__Y trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
echo "YOVMIN cell_fall__A__Y $$&cell_fall__A__Y"
.endc
.end
