* --- sense ${tag}
${alters}
tran ${tstep} ${tstop} 0 ${tmax}
meas tran ${v0} find v(${out}) at=${t0}
meas tran ${v1} find v(${out}) at=${t1}
meas tran ${v2} find v(${out}) at=${t2}
echo "YOVMIN ${v0} $$&${v0}"
echo "YOVMIN ${v1} $$&${v1}"
echo "YOVMIN ${v2} $$&${v2}"
destroy all
