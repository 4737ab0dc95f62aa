* --- input capacitance ${tag}: charge drawn from the pin's source over each edge
* The charge is the trapezoid integral of the source current over the simulator's own time
* points (integ()), which matches the trapezoidal rule's charge update step for step.  Not
* meas INTEG: after a ramp corner the source current rings +-I from step to step (inv_1 at
* 0.45 V: +-64 nA, undamped) and meas INTEG turned that into 0.25 pC (556 fF) once the step grew
* to microseconds; integ() over the same points gives 2.0 fF.
${alters}
tran ${tstep} ${tstop} 0 ${tmax}
let q_${rel} = integ(i(v_${rel}))
meas tran ${qr}_at0 find q_${rel} at=${td1}
meas tran ${qr}_at1 find q_${rel} at=${td2}
let ${qr} = ${qr}_at1 - ${qr}_at0
let ${qf} = q_${rel}[length(q_${rel}) - 1] - ${qr}_at1
echo "YOVMIN ${qr} $$&${qr}"
echo "YOVMIN ${qf} $$&${qf}"
destroy all
