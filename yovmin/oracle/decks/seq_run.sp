* --- ${key}: ${what}
alter cq = ${cload}
alter @vclk[pwl] = [ ${clk} ]
alter @vd[pwl] = [ ${d} ]
alter @vreset_b[pwl] = [ ${reset_b} ]
tran ${tmax} ${tstop} 0 ${tmax}
${measures}
destroy all
