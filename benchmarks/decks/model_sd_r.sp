* Is the BSIM card's own S/D resistance (rsh * nrs, nrs = nrd = 0.14/w by default) an external
* series resistor?  One device of each kind with the defaults, with nrs = nrd = 0, and with
* nrs = nrd = 0 plus external resistors of rsh * 0.14/w at source and drain; gate and drain at
* the rails (Vgs = Vds = vdd at the terminals).
.option temp=${temp_C}
.lib "${model_lib}" ${section}
* --- nfet_01v8 w=${wn} l=0.15
XN1 vdd vdd 0 0 sky130_fd_pr__nfet_01v8 w=${wn} l=0.15
XN2 vdd vdd 0 0 sky130_fd_pr__nfet_01v8 w=${wn} l=0.15 nrs=0 nrd=0
XN3 dn3 vdd sn3 0 sky130_fd_pr__nfet_01v8 w=${wn} l=0.15 nrs=0 nrd=0
RN3D vdd dn3 ${rn_ohm}
RN3S sn3 0 ${rn_ohm}
* --- pfet_01v8_hvt w=${wp} l=0.15
XP1 0 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=${wp} l=0.15
XP2 0 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=${wp} l=0.15 nrs=0 nrd=0
XP3 dp3 0 sp3 vdd sky130_fd_pr__pfet_01v8_hvt w=${wp} l=0.15 nrs=0 nrd=0
RP3S vdd sp3 ${rp_ohm}
RP3D dp3 0 ${rp_ohm}
VDD vdd 0 ${vdd}
.control
op
let in1 = @m.xn1.msky130_fd_pr__nfet_01v8[id]
let in2 = @m.xn2.msky130_fd_pr__nfet_01v8[id]
let in3 = @m.xn3.msky130_fd_pr__nfet_01v8[id]
let ip1 = @m.xp1.msky130_fd_pr__pfet_01v8_hvt[id]
let ip2 = @m.xp2.msky130_fd_pr__pfet_01v8_hvt[id]
let ip3 = @m.xp3.msky130_fd_pr__pfet_01v8_hvt[id]
echo "YOVMIN id_n_default $$&in1"
echo "YOVMIN id_n_nrs0 $$&in2"
echo "YOVMIN id_n_nrs0_ext $$&in3"
echo "YOVMIN id_p_default $$&ip1"
echo "YOVMIN id_p_nrs0 $$&ip2"
echo "YOVMIN id_p_nrs0_ext $$&ip3"
quit
.endc
.end
