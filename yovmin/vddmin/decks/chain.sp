* static-chain VDDmin: bisection on the supply inside one session (one mismatch sample)
* --- options
.option temp=${temp_C}
.option seed=${seed}
* gmin ${gmin} S (ngspice default 1e-12 S): the default shunt on every junction rivals the
* subthreshold currents near VDDmin (measured: 11-stage chain 190 -> 136 mV at 25 C, 438 -> 269 mV at -40 C)
.option gmin=${gmin}
* vntol ${vntol} V (default 1e-6 V): with gmin 1e-15 S, nodes of a -40 C stage near VDDmin have
* conductances near 1e-15 S and Newton's updates there do not fall below 1 uV; the cold
* operating point then fails and ngspice's 10 us pseudo-transient fallback returns a non-DC
* state (measured, nand2_1 x11 chain, -40 C: 282 mV with the default, 205 mV with 1e-4 V,
* 203-205 mV at gmin 1e-17-1e-18 S).  0.1 mV is 1 % of the 1 mV bisection step.
.option vntol=${vntol}
* --- models and cells
.lib "${model_lib}" tt_mm
.include "${cell_netlist}"
* --- DUT: ${stages} stages of ${gate} (input A; unused inputs tied to VPWR), every input on y0,
* --- each output unloaded; same instances in the same order as the ring deck, so the same
* --- agauss draws
${stage_lines}
* --- sources
vdd vpwr 0 ${v_start}
vin y0 0 0
* --- control: coarse descent by ${coarse_mV} mV from ${v_start} V, then bisection to ${res_mV} mV.
* --- At each supply one DC sweep of y0 (VDD -> 0, ${sweep_points} steps) gives every stage's own
* --- transfer curve; the chain's levels are those curves cascaded (the reference paper's
* --- method, its figure 13), from input 0 (ylo) and from input VDD (yhi), by linear
* --- interpolation on the sweep's grid.  A stage of the chain sees an ideal input and drives
* --- nothing but the next stage's gate, here an ideal source, so the cascade is the chain's DC
* --- solution.  A DC operating point of the whole chain was the earlier method: near VDDmin at
* --- -40 C its last stages move by tens of mV per mV of supply and their converged levels
* --- depended on the solver tolerances (inv_1 x31 seed 1000048, stage 28 at 259 mV: 16.6 mV at
* --- vntol 1e-4 V, 236 mV at vntol 1e-6 V and abstol 1e-18 A), and 1 of 100 samples fell back
* --- to ngspice's pseudo-transient op.
.control
setplot new
set st = $$curplot
let v = ${v_start}
let vhi = 0
let vlo = 0
let mode = 0
let nstep = 0
let done = 0
let pass = 0
let worst = 0
let wstage = 0
let vms = vector(${stages}) * 0
let ylo = vector(${stages}) * 0
let yhi = vector(${stages}) * 0
op
${vth_first}
destroy $$curplot
setplot $$st
while done lt 0.5
  let dvs = v / ${sweep_points}
  alter vdd dc = $$&v
  let ndvs = -dvs
  dc vin $$&v 0 $$&ndvs
  if length(v(y0)) ne ${sweep_points} + 1
    echo "YOVMIN bad_vtc_sweep $$&nstep"
  end
${vtc_lines}
  let vtop = v(y0)[0]
  let dstep = v(y0)[0] - v(y0)[1]
  let jmax = ${sweep_points} - 1
  let yin = 0
${cascade_lo}
  let yin = vtop
${cascade_hi}
  destroy $$curplot
  setplot $$st
  let pol = 1 - 2 * vector(2)
  let vms = {$$st}.vms
  let wst = 1
  let wk = 0
${margin_lines}
  let {$$st}.worst = wst
  let {$$st}.wstage = wk
  let pass = worst gt 0
  let nstep = nstep + 1
  let vmv = v * 1000
  let wmv = worst * 1000
  echo "YOVMIN step$$&nstep $$&vmv $$&pass $$&wmv $$&wstage"
  if pass gt 0.5
    let vhi = v
    if mode lt 1.5
      let mode = 1
      let v = v - ${coarse_mV} / 1000
      if v lt ${v_floor}
        echo "YOVMIN below_floor 1"
        let done = 1
      end
    else
      let v = floor((vhi + vlo) * 500 + 0.5) / 1000
    end
  else
    if vhi lt 0.001
      echo "YOVMIN fails_at_start 1"
      let done = 1
    else
      let vlo = v
      let mode = 2
      let v = floor((vhi + vlo) * 500 + 0.5) / 1000
    end
  end
  if mode gt 1.5
    if vhi - vlo lt ${res_mV} / 1000 + 1e-6
      let done = 1
    end
  end
end
let vddmin_mV = vhi * 1000
let vfail_mV = vlo * 1000
echo "YOVMIN vddmin_mV $$&vddmin_mV"
echo "YOVMIN vfail_mV $$&vfail_mV"
echo "YOVMIN steps $$&nstep"
alter vdd dc = ${v_start}
alter vin dc = 0
op
${vth_last}
.endc
.end
