  let {$$st}.${which}[${km1}] = v(y${k})[last]
