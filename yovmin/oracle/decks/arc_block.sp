* --- ${key}: ${what} (results: the .meas printout, 7 digits; echo prints 6)
alter c${out} = ${cload}
${alters}
tran ${tmax} ${tstop} 0 ${tmax}
meas tran ${key}_t_in when v(${rel})=${vin} cross=1
meas tran ${key}_vbeg find v(${out}) at=${t0}
meas tran ${key}_vend find v(${out}) at=${tend}
meas tran ${key}_t_mid when v(${out})=${vout} cross=1 td=${t0}
meas tran ${key}_t_lo when v(${out})=${vlo} cross=1 td=${t0}
meas tran ${key}_t_hi when v(${out})=${vhi} cross=1 td=${t0}
destroy all
