* yovmin delay Monte Carlo: one cell, every arc at one point, N mismatch samples in one session
* --- options (no .option seed: it would make every reset redraw the same sample; TOOLCHAIN_NOTES 3)
.option temp=${temp_C}
.option ${options}
* --- models (tt_mm: agauss mismatch per device instance) and netlist
.lib "${model_lib}" ${section}
.include "${netlist}"
* --- DUT
X1 ${ports} ${subckt}
* --- loads
${loads}
* --- supplies
VVPWR vpwr 0 ${vdd}
VVPB vpb 0 ${vdd}
VVGND vgnd 0 0
VVNB vnb 0 0
* --- inputs (every point alters their PWL)
${sources}
* --- control: setseed, then per sample a reset (redraws every agauss) and all arcs' points
.control
set noaskquit
setseed ${seed}
let k = 0
while k < ${samples}
reset
echo "YOVMIN sample $$&k"
${points}
let k = k + 1
end
quit
.endc
.end
