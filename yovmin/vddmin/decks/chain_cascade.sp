  let jr = (vtop - yin) / dstep
  let j = floor(jr)
  if j lt 0
    let j = 0
  end
  if j gt jmax
    let j = jmax
  end
  let f = jr - j
  let j1 = j + 1
  let yin = v(y${k})[j] * (1 - f) + v(y${k})[j1] * f
  let {$$st}.${which}[${km1}] = yin
