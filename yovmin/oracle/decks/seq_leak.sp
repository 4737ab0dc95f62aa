meas tran ${key}_i_early find i(vdd) at=${t_early}
meas tran ${key}_i_late find i(vdd) at=${t_late}
meas tran ${key}_q find v(q) at=${t_late}
echo "ORACLE ${key}_i_early $$&${key}_i_early"
echo "ORACLE ${key}_i_late $$&${key}_i_late"
echo "ORACLE ${key}_q $$&${key}_q"
