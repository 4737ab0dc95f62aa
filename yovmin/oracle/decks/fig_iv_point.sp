* --- ${key}: |Vgs| ${vgs} V, |Vds| ${vds} V
alter vg dc=${vg}
alter vd dc=${vd}
op
let ${key} = ${neg_sign} * vd#branch
echo "ORACLE ${key} $$&${key}"
destroy all
