CL_${pin} ${pin} 0 ${cap}
