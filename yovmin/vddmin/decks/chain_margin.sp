  let yk = vector(2)
  let yk[0] = ylo[${km1}]
  let yk[1] = yhi[${km1}]
  let mg = ${sign} * pol * (yk - vms[${knext0}])
  let wm = vecmin(mg)
  if wm lt wst
    let wst = wm
    let wk = ${k}
  end
