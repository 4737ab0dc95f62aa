* tristate buffer (Z = A when TE_B low): A->Z data arcs and TE_B->Z enable with the
* table's capacitive load, one input slew, a .control loop over the loads.  Disable:
* once per slew, into a fixed test load (${c_test} F to ground plus ${rpull} ohm to the
* opposite rail), measured when Z has left the level it held just before the TE_B edge
* by ${dis_pct} % of VDD; the disable transition is Z's 20-80 % swing through that load.
.lib "${model_lib}" ${section}
.include "${netlist}"
.option temp=${temp}
.temp ${temp}
.option method=gear

VPWR vpwr 0 ${vdd}
VA a 0 pwl(${a_pwl})
VTE te_b 0 pwl(${te_pwl})
VPULL pull 0 0
X1 ${inst} ${subckt}
CL z 0 ${c0}
RPULL z pull 1e12

.control
set noaskquit
compose loads values ${loads}
let n = length(loads)
let k = 0
while k < n
  alter cl = loads[k]
  alter rpull = 1e12
  alter @va[pwl] = [ ${a_pwl} ]
  alter @vte[pwl] = [ ${te_pwl} ]
  tran ${tstep} ${tstop}
  meas tran en_r trig v(te_b) val=${vmid} fall=1 td=${t_en_r} targ v(z) val=${vout} rise=1 td=${t_en_r}
  meas tran en_rt trig v(z) val=${vlo} rise=1 td=${t_en_r} targ v(z) val=${vhi} rise=1 td=${t_en_r}
  meas tran a_f trig v(a) val=${vmid} fall=1 td=${t_a_f} targ v(z) val=${vout} fall=1 td=${t_a_f}
  meas tran a_ft trig v(z) val=${vhi} fall=1 td=${t_a_f} targ v(z) val=${vlo} fall=1 td=${t_a_f}
  meas tran a_r trig v(a) val=${vmid} rise=1 td=${t_a_r} targ v(z) val=${vout} rise=1 td=${t_a_r}
  meas tran a_rt trig v(z) val=${vlo} rise=1 td=${t_a_r} targ v(z) val=${vhi} rise=1 td=${t_a_r}
  meas tran en_f trig v(te_b) val=${vmid} fall=1 td=${t_en_f} targ v(z) val=${vout} fall=1 td=${t_en_f}
  meas tran en_ft trig v(z) val=${vhi} fall=1 td=${t_en_f} targ v(z) val=${vlo} fall=1 td=${t_en_f}
  echo "YOVMIN enable_cell_rise_$$&k $$&en_r"
  echo "YOVMIN enable_rise_transition_$$&k $$&en_rt"
  echo "YOVMIN enable_cell_fall_$$&k $$&en_f"
  echo "YOVMIN enable_fall_transition_$$&k $$&en_ft"
  echo "YOVMIN data_cell_rise_$$&k $$&a_r"
  echo "YOVMIN data_rise_transition_$$&k $$&a_rt"
  echo "YOVMIN data_cell_fall_$$&k $$&a_f"
  echo "YOVMIN data_fall_transition_$$&k $$&a_ft"
  destroy all
  if k eq 0
* disable from high: A high, pull to ground
  alter cl = ${c_test}
  let tsd = ${t_dis_end} + 4 * ${rpull} * ${c_test}
  alter rpull = ${rpull}
  alter vpull dc = 0
  alter @va[pwl] = [ 0 ${vdd} 1 ${vdd} ]
  alter @vte[pwl] = [ ${te_dis_pwl} ]
  tran ${tstep_dis} $$&tsd
  meas tran z0 find v(z) at=${t_dis}
  let vth = z0 - ${dis_frac} * ${vdd}
  meas tran dis_f trig v(te_b) val=${vmid} rise=1 td=${t_dis} targ v(z) val=$$&vth fall=1 td=${t_dis}
  meas tran dis_ft trig v(z) val=${vhi} fall=1 td=${t_dis} targ v(z) val=${vlo} fall=1 td=${t_dis}
  echo "YOVMIN disable_cell_fall_$$&k $$&dis_f"
  echo "YOVMIN disable_fall_transition_$$&k $$&dis_ft"
  echo "YOVMIN disable_level_high_$$&k $$&z0"
  destroy all
* disable from low: A low, pull to VDD
  alter vpull dc = ${vdd}
  alter @va[pwl] = [ 0 0 1 0 ]
  tran ${tstep_dis} $$&tsd
  meas tran z0 find v(z) at=${t_dis}
  let vth = z0 + ${dis_frac} * ${vdd}
  meas tran dis_r trig v(te_b) val=${vmid} rise=1 td=${t_dis} targ v(z) val=$$&vth rise=1 td=${t_dis}
  meas tran dis_rt trig v(z) val=${vlo} rise=1 td=${t_dis} targ v(z) val=${vhi} rise=1 td=${t_dis}
  echo "YOVMIN disable_cell_rise_$$&k $$&dis_r"
  echo "YOVMIN disable_rise_transition_$$&k $$&dis_rt"
  echo "YOVMIN disable_level_low_$$&k $$&z0"
  destroy all
  alter vpull dc = 0
  end
  let k = k + 1
end
quit
.endc
.end
