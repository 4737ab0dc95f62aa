* --- ${key}: leakage A=${a} TE_B=${te_b} (Z free), gmin ${gmin}
alter @va[pwl] = [ 0 ${va} 1 ${va} ]
alter @vte_b[pwl] = [ 0 ${vte_b} 1 ${vte_b} ]
alter @vgz[pwl] = [ 0 0 1 0 ]
op
let ${key}_p = -${vdd} * i(vdd)
let ${key}_z = v(z)
echo "ORACLE ${key}_p $$&${key}_p"
echo "ORACLE ${key}_z $$&${key}_z"
destroy all
