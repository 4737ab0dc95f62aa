  let yk = vector(2)
  let yk[0] = v(y${k})[${i_lo}]
  let yk[1] = v(y${k})[${i_hi}]
  let mg = ${sign} * pol * (yk - vms[${knext0}])
  let wm = vecmin(mg)
  if wm lt wst
    let wst = wm
    let wk = ${k}
  end
