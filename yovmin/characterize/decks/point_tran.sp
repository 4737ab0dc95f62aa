* --- point ${tag}
${alters}
tran ${tstep} ${tstop} 0 ${tmax}
meas tran ${d1} trig v(${rel}) val=${vth_in1} rise=1 td=${td1} targ v(${out}) val=${vth_out1} ${e1}=1 td=${td1}
meas tran ${s1} trig v(${out}) val=${vfrom1} ${e1}=1 td=${td1} targ v(${out}) val=${vto1} ${e1}=1 td=${td1}
meas tran ${d2} trig v(${rel}) val=${vth_in2} fall=1 td=${td2} targ v(${out}) val=${vth_out2} ${e2}=1 td=${td2}
meas tran ${s2} trig v(${out}) val=${vfrom2} ${e2}=1 td=${td2} targ v(${out}) val=${vto2} ${e2}=1 td=${td2}
echo "YOVMIN ${d1} $$&${d1}"
echo "YOVMIN ${s1} $$&${s1}"
echo "YOVMIN ${d2} $$&${d2}"
echo "YOVMIN ${s2} $$&${s2}"
destroy all
