alter CL_${pin} = ${cap}
