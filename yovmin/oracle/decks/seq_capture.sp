let ${key}_t_lim = ${t_ref} + ${pushout} * $$${ref}_tref
meas tran ${key}_q_worst ${worst} v(q) from=$$&${key}_t_lim to=${t_check}
echo "ORACLE ${key}_q_worst $$&${key}_q_worst"
