${alters}
option gmin=${gmin}
op
let ${key} = -i(vdd) * ${vdd}
let ${key}_gnd = i(vgnd) * ${vdd}
echo "ORACLE ${key} $$&${key}"
echo "ORACLE ${key}_gnd $$&${key}_gnd"
destroy all
