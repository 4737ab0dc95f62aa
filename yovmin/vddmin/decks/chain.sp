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
* --- DUT: ${stages}-stage chain of ${gate} (input A; unused inputs tied to VPWR); same
* --- instances in the same order as the ring deck, so the same agauss draws
${stage_lines}
* --- stage inputs: v(sel)=1 ties every stage input to y0 (each stage's own transfer
* --- curve in one DC sweep); v(sel)=0 connects stage k to y(k-1) (the chain)
${link_lines}
* --- sources
vdd vpwr 0 ${v_start}
vin y0 0 0
vsel sel 0 0
* --- control: coarse descent by ${coarse_mV} mV from ${v_start} V, then bisection to ${res_mV} mV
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
  alter vsel dc = 1
  let ndvs = -dvs
  dc vin $$&v 0 $$&ndvs
${vtc_lines}
  destroy $$curplot
  setplot $$st
* --- the chain's levels by continuation: every analysis starts from the state the previous
* --- one ended in.  A: v(sel) 1 -> 0 at input 0 (the chain, levels saved); B: back to 1;
* --- C: input 0 -> VDD with every stage on y0; D: v(sel) 1 -> 0 at input VDD (levels saved);
* --- E: back to 1, where the next supply's transfer-curve sweep (VDD -> 0) starts.  A cold
* --- operating point of the chain failed Newton, gmin and source stepping at -40 C, and
* --- ngspice's fallback (a 10 us pseudo-transient) returned a state far from DC (node time
* --- constants are seconds); a jump of the input or of v(sel) between analyses failed
* --- dynamic gmin stepping (inv_1 x11 -40 C seed 1 sample 32 at 400 mV).
  let dvc = v / ${coarse_points}
  alter vin dc = 0
  dc vsel 1 0 -${sel_step}
  if length(v(y1)) ne ${sel_points}
    echo "YOVMIN bad_sel_sweep $$&nstep"
  end
${save_lo}
  destroy $$curplot
  setplot $$st
  dc vsel 0 1 ${sel_step}
  destroy $$curplot
  setplot $$st
  dc vin 0 $$&v $$&dvc
  destroy $$curplot
  setplot $$st
  alter vin dc = $$&v
  dc vsel 1 0 -${sel_step}
${save_hi}
  destroy $$curplot
  setplot $$st
  dc vsel 0 1 ${sel_step}
  destroy $$curplot
  setplot $$st
  alter vin dc = 0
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
alter vsel dc = 0
alter vin dc = 0
op
${vth_last}
.endc
.end
