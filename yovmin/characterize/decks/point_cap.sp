* --- input capacitance ${tag}: charge drawn from the pin's source over each edge
${alters}
tran ${tstep} ${tstop} 0 ${tmax}
meas tran ${qr} integ i(v_${rel}) from=${td1} to=${td2}
meas tran ${qf} integ i(v_${rel}) from=${td2} to=${tstop}
echo "YOVMIN ${qr} $$&${qr}"
echo "YOVMIN ${qf} $$&${qf}"
destroy all
