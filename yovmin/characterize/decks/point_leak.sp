* --- leakage ${tag}: gmin lowered so its floor (gmin * VDD per node) stays far below the leakage
${alters}
option gmin=${gmin}
op
let ${name} = -(${vdd} * i(vvpwr) + ${vdd} * i(vvpb)) * 1e9
echo "YOVMIN ${name} $$&${name}"
destroy all
