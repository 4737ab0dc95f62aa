X${name} ${d} ${g} ${s} ${b} ${model} w=${w_um} l=${l_um}
