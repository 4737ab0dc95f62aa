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
* y0: the swept input v(vinsrc), plus VDD when v(hsel)=1
vinsrc vs 0 0
vh hsel 0 0
Bin y0 0 V = v(vs) + v(hsel) * v(vpwr)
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
  dc vinsrc $$&v 0 $$&ndvs
${vtc_lines}
  destroy $$curplot
  setplot $$st
* --- the chain's levels (v(sel)=0) by continuation in the supply: a DC sweep of vdd from
* --- ${v_top} V down to this step's supply in equal steps of at most ${vdd_step_mV} mV, once at
* --- input 0 (v(hsel)=0) and once at input VDD (v(hsel)=1, y0 follows the supply).  Only
* --- the first point (${v_top} V, far above VDDmin) is a cold operating point.  Continuation in
* --- v(sel) at a fixed supply (this deck's earlier method) failed Newton and every stepping
* --- method mid-sweep at -40 C (inv_1 x31 seed 1000008 at 550 mV: a 31-stage gain makes the
* --- levels jump within one v(sel) step, 1/16 or 1/128 alike) and fell back to ngspice's
* --- 10 us pseudo-transient; in the supply the levels move smoothly (same sample, 300 mV:
* --- y31 290.23 mV either way).
  alter vsel dc = 0
  alter vinsrc dc = 0
  let nvv = ceil((${v_top} - v) * 1000 / ${vdd_step_mV} - 1e-9)
  let dvv = (${v_top} - v) / nvv
  let vend = v - dvv / 2
  alter vh dc = 0
  dc vdd ${v_top} $$&vend -$$&dvv
  let last = length(v(y1)) - 1
  if abs(v(vpwr)[last] - v) gt 1e-9
    echo "YOVMIN bad_vdd_sweep $$&nstep"
  end
${save_lo}
  destroy $$curplot
  setplot $$st
  alter vh dc = 1
  dc vdd ${v_top} $$&vend -$$&dvv
  let last = length(v(y1)) - 1
${save_hi}
  destroy $$curplot
  setplot $$st
  alter vh dc = 0
  alter vsel dc = 1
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
alter vinsrc dc = 0
op
${vth_last}
.endc
.end
