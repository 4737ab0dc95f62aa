meas tran ${key}_q_worst max v(q) from=${t0} to=${t_check}
echo "ORACLE ${key}_q_worst $$&${key}_q_worst"
