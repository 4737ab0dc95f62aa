  let mg = ${sign} * pol * (v(y${k}) - vms[${knext0}])
  let wm = vecmin(mg)
  if wm lt wst
    let wst = wm
    let wk = ${k}
  end
