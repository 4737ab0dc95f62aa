* --- ${key}: ${what}
${alters}
tran ${tmax} ${tstop} 0 ${tmax}
meas tran ${key}_t_in when v(${rel})=${vin} cross=1
meas tran ${key}_t_mid when v(${out})=${vout} cross=1 td=${t0}
meas tran ${key}_t_lo when v(${out})=${vlo} cross=1 td=${t0}
meas tran ${key}_t_hi when v(${out})=${vhi} cross=1 td=${t0}
meas tran ${key}_vend find v(${out}) at=${tend}
echo "ORACLE ${key}_t_in $$&${key}_t_in"
echo "ORACLE ${key}_t_mid $$&${key}_t_mid"
echo "ORACLE ${key}_t_lo $$&${key}_t_lo"
echo "ORACLE ${key}_t_hi $$&${key}_t_hi"
echo "ORACLE ${key}_vend $$&${key}_vend"
destroy all
