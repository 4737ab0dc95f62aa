* ring oscillator VDDmin: bisection on the supply inside one session (one mismatch sample)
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
* only the node the control block reads is kept (every node of a 101-stage RC ring at every
* time point was memory and time, not a change to the solution: same output to every digit)
.save v(y1)
* --- models and cells
.lib "${model_lib}" tt_mm
.include "${cell_netlist}"
* --- DUT: ${stages}-stage ring of ${gate} (input A; unused inputs tied to VPWR)
${stage_lines}
* --- start: tran uic, every node at 0 V but vpwr.  Stage 1's input is held at 0 for the first
* --- half of v(ttr) while the chain settles to its input-low state (a defined initial state),
* --- then follows y${stages} over a ramp to v(ttr) = 1/8 of the window (one extrapolated period,
* --- i.e. 2N stage delays, >= the chain's N-stage settling).  A cold operating point instead
* --- failed dynamic gmin stepping near VDDmin at -40 C (inv_1 x11, seed 1, sample 33, 239 mV).
* --- Same VDDmin as the operating-point start on the 10 CI samples (inv_1 x11, 25 C, seed 7).
B1 y0 0 V = v(y${stages}) * max(0, min(1, 2 * time / v(ttr) - 1))
* --- sources
vdd vpwr 0 ${v_start}
vtr ttr 0 1e-9
* --- control: coarse descent by ${coarse_mV} mV from ${v_start} V, then bisection to ${res_mV} mV
.control
setplot new
set st = $$curplot
let v = ${v_start}
let vhi = 0
let phi = 0
let vlo = 0
let mode = 0
let tries = 0
let conf = 1
let g = ${growth}
let nstep = 0
let done = 0
let kc = ${k_cycles}
let pass = 0
let per = 0
let nr = 0
let nf = 0
let tw = 0
op
${vth_first}
destroy $$curplot
setplot $$st
while done lt 0.5
  if vhi gt 0
    let tw = 2 * (kc + 1) * phi * g ^ ((vhi - v) / 0.05) * conf
  else
    let tw = ${tw0_s} * 4 ^ tries
  end
  let ts = tw / 2000
  let tr = tw / 8
  alter vdd dc = $$&v
  alter vtr dc = $$&tr
  tran $$&ts $$&tw uic
  let yy = v(y1)
  let nm1 = length(yy) - 1
  let nm2 = length(yy) - 2
  let late = time gt ({$$st}.tw / 2)
  let mid = (vecmax(yy * late) + vecmin(yy + (1 - late) * 10)) / 2
  let vh = ${mid_w} * mid + ${hi_frac} * {$$st}.v
  let vl = ${mid_w} * mid + ${lo_frac} * {$$st}.v
  let above = yy gt vh
  let below = yy lt vl
  let late1 = late[1,$$&nm1]
  let du = above[1,$$&nm1] - above[0,$$&nm2]
  let up = du gt 0.5
  let upl = up * late1
  let dd = below[1,$$&nm1] - below[0,$$&nm2]
  let dn = dd gt 0.5
  let dnl = dn * late1
  let nr = mean(upl) * length(upl)
  let nf = mean(dnl) * length(dnl)
  let pass = (nr ge {$$st}.kc) * (nf ge {$$st}.kc)
  let tup = upl * time[1,$$&nm1]
  let tfirst = vecmin(tup + (1 - upl) * 1e30)
  let per = (nr gt 1.5) * (vecmax(tup) - tfirst) / (nr - 1 + 2 * (nr lt 1.5))
  let {$$st}.pass = pass
  let {$$st}.per = per
  let {$$st}.nr = nr
  let {$$st}.nf = nf
  destroy $$curplot
  setplot $$st
  let nstep = nstep + 1
  let vmv = v * 1000
  echo "YOVMIN step$$&nstep $$&vmv $$&pass $$&nr $$&nf $$&tw $$&per"
  if pass gt 0.5
    if mode lt 1.5
      if phi gt 0
        let gm = 1.5 * per / phi
        if gm gt g
          let g = gm
        end
      end
    end
    let vhi = v
    let phi = per
    let conf = 1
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
      let tries = tries + 1
      if tries gt 3
        echo "YOVMIN no_oscillation_at_start 1"
        let done = 1
      end
    else
      if conf lt 2
        let conf = ${confirm_factor}
      else
        let conf = 1
        let vlo = v
        let mode = 2
        let v = floor((vhi + vlo) * 500 + 0.5) / 1000
      end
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
echo "YOVMIN growth $$&g"
alter vdd dc = ${v_start}
op
${vth_last}
.endc
.end
