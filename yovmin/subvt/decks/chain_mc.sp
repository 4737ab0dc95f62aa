* yovmin chain_mc: static inverter chain under mismatch, node voltages over a supply sweep
* ---------------------------------------------------------------- options
.option temp=${temp_C}
.option scale=1.0u
* gmin 1e-15 S as in iv_sweep.sp (the default 1e-12 S rivals subthreshold currents)
.option gmin=${gmin}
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
* setseed then reset per sample: each reset redraws every agauss, reproducibly from the seed
* (no .option seed, which would make every sample identical; TOOLCHAIN_NOTES section 3)
.control
setseed ${seed}
let k = 0
while k < ${samples}
  reset
  alter vsel dc=0
  dc vdd ${vdd_lo} ${vdd_hi} ${vdd_step}
  wrdata chain_lo_{$$&k}.dat ${nodes}
  destroy all
  alter vsel dc=1
  dc vdd ${vdd_lo} ${vdd_hi} ${vdd_step}
  wrdata chain_hi_{$$&k}.dat ${nodes}
  destroy all
  let k = k + 1
end
echo "YOVMIN samples $$&k"
.endc
.end
