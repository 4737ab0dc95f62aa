meas tran ${key}_t_in when v(${rel})=${vin} ${in_dir}=1 td=${t0}
meas tran ${key}_t_mid when v(q)=${vmid} ${out_dir}=1 td=${t0}
meas tran ${key}_t_lo when v(q)=${vlo} ${out_dir}=1 td=${t0}
meas tran ${key}_t_hi when v(q)=${vhi} ${out_dir}=1 td=${t0}
meas tran ${key}_v_end find v(q) at=${t_end}
let ${key}_delay = ${key}_t_mid - ${key}_t_in
let ${key}_slew = abs(${key}_t_hi - ${key}_t_lo)
echo "ORACLE ${key}_delay $$&${key}_delay"
echo "ORACLE ${key}_slew $$&${key}_slew"
echo "ORACLE ${key}_v_end $$&${key}_v_end"
