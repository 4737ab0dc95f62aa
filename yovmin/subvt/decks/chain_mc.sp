* yovmin chain_mc: static inverter chain under mismatch, node voltages over a supply sweep
* ---------------------------------------------------------------- options
.option temp=${temp_C}
.option scale=1.0u
* gmin 1e-15 S as in iv_sweep.sp (the default 1e-12 S rivals subthreshold currents)
.option gmin=${gmin}
* a 31-stage chain at -40 C needs more operating-point iterations than the default (10 gmin steps,
* 100 iterations): with them dynamic gmin stepping failed on one sample; with these none fails
.option itl1=1000 gminsteps=50
* ---------------------------------------------------------------- models (mismatch: agauss per instance)
.lib "${model_lib}" ${corner}
.include "${netlist}"
* ---------------------------------------------------------------- DUT: ${stages} stages, y0 -> y${stages}
${stage_lines}
* ---------------------------------------------------------------- sources: input = sel * VDD
Vdd vpwr 0 0.1
Vsel sel 0 0
Bin y0 0 V = v(sel)*v(vpwr)
* ---------------------------------------------------------------- control
* sweeps run from the top supply down: the operating point at 0.5 V converges directly and
* continuation carries it down (started at 0.05 V and -40 C, dynamic gmin stepping failed)
* setseed then reset per sample: each reset redraws every agauss, reproducibly from the seed
* (no .option seed, which would make every sample identical; TOOLCHAIN_NOTES section 3)
.control
setseed ${seed}
let k = 0
while k < ${samples}
  reset
  alter vsel dc=0
  dc vdd ${vdd_hi} ${vdd_lo} -${vdd_step}
  wrdata chain_lo_{$$&k}.dat ${nodes}
  destroy all
  alter vsel dc=1
  dc vdd ${vdd_hi} ${vdd_lo} -${vdd_step}
  wrdata chain_hi_{$$&k}.dat ${nodes}
  destroy all
  let k = k + 1
end
echo "YOVMIN samples $$&k"
.endc
.end
