* two ideal voltage sources in parallel with different values: no solution exists
.option temp=25
.lib ${model_lib} tt
.include ${netlist}
X1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
vdd vpwr 0 1.8
vbad vpwr 0 1.2
vin a 0 0
.control
op
echo "YOVMIN vy $$&v(y)"
.endc
.end
