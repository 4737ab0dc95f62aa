alter @v_${pin}[pwl] = [ ${pwl} ]
