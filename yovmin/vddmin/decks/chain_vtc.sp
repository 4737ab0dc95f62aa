  meas dc vm${k} when v(y${k})=v(y0)
  let {$$st}.vms[${km1}] = vm${k}
