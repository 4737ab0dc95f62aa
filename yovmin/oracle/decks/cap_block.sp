alter @v${pin}[dc] = ${bias}
alter @v${pin}[acmag] = 1
ac lin 1 ${freq} ${freq}
let ${key} = -imag(i(v${pin})) / (2 * pi * ${freq})
let ${key}_out = real(v(${out}))
echo "ORACLE ${key} $$&${key}"
echo "ORACLE ${key}_out $$&${key}_out"
alter @v${pin}[acmag] = 0
destroy all
