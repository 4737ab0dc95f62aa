* dfrtp-style flop: CLK->Q rise and fall, RESET_B->Q clear, one clock slew, a loop over loads
.lib "${model_lib}" ${section}
.include "${netlist}"
.option temp=${temp}
.temp ${temp}
.option method=gear

VPWR vpwr 0 ${vdd}
* reset until t_rel, clear edge at t_clr with the index slew
VRB reset_b 0 pwl(0 0 ${t_rel} 0 ${t_rel_end} ${vdd} ${t_clr} ${vdd} ${t_clr_end} 0)
* D: 1 before edge 1, 0 before edge 2, 1 before edge 3
VD d 0 pwl(0 0 ${t_d1} 0 ${t_d1_end} ${vdd} ${t_d2} ${vdd} ${t_d2_end} 0 ${t_d3} 0 ${t_d3_end} ${vdd})
VCLK clk 0 pwl(0 0 ${clk_pwl})
X1 ${inst} ${subckt}
CL q 0 ${c0}

.control
set noaskquit
compose loads values ${loads}
let n = length(loads)
let k = 0
while k < n
  alter cl = loads[k]
  tran ${tstep} ${tstop}
  meas tran cr trig v(clk) val=${vmid} rise=1 td=${td1} targ v(q) val=${vmid} rise=1 td=${td1}
  meas tran cf trig v(clk) val=${vmid} rise=1 td=${td2} targ v(q) val=${vmid} fall=1 td=${td2}
  meas tran rt trig v(q) val=${vlo} rise=1 td=${td1} targ v(q) val=${vhi} rise=1 td=${td1}
  meas tran ft trig v(q) val=${vhi} fall=1 td=${td2} targ v(q) val=${vlo} fall=1 td=${td2}
  meas tran clr trig v(reset_b) val=${vmid} fall=1 td=${td4} targ v(q) val=${vmid} fall=1 td=${td4}
  meas tran clrt trig v(q) val=${vhi} fall=1 td=${td4} targ v(q) val=${vlo} fall=1 td=${td4}
  meas tran q3 find v(q) at=${t_chk3}
  echo "YOVMIN cell_rise_$$&k $$&cr"
  echo "YOVMIN cell_fall_$$&k $$&cf"
  echo "YOVMIN rise_transition_$$&k $$&rt"
  echo "YOVMIN fall_transition_$$&k $$&ft"
  echo "YOVMIN clear_cell_fall_$$&k $$&clr"
  echo "YOVMIN clear_fall_transition_$$&k $$&clrt"
  echo "YOVMIN q_before_clear_$$&k $$&q3"
  destroy all
  let k = k + 1
end
quit
.endc
.end
