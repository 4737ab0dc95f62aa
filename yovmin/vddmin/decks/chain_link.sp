B${k} i${k} 0 V = v(sel) * v(y0) + (1 - v(sel)) * v(y${km1})
