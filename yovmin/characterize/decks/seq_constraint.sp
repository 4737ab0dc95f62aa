* one constraint point found by bisection in one session: the moving edge is a step
* source in series with the fixed waveform; x = signed separation of the 50 % points
* (x > 0 means the moving edge is on the relaxed side; for a pulse width, x is the width).  Pass: Q reaches the expected
* level with clock-to-q at most (1 + pushout) times the relaxed value, and holds it until
* the check time; for a no-capture check (removal) Q must stay within pushout*VDD of low.
.lib "${model_lib}" ${section}
.include "${netlist}"
.option temp=${temp}
.temp ${temp}
* trtol=1 (default 7): near-metastable iterations at 1.5 ns slews died with "Timestep too
* small" at the clock's falling edge with the default (also with trap and 1 Gohm shunts).
* reltol=1e-4 (default 1e-3): with trtol=1 alone hold rise (1.5, 1.5) schematic still died the
* same way at x = -0.8125 ns (reproduced alone; passes with reltol=1e-4 or a 2 ps max step);
* the whole bisection gives the same x_pass (-107.9 ps) in the same 11 s with reltol=1e-4.
.option method=gear trtol=1 reltol=1e-4

VPWR vpwr 0 ${vdd}
VCLK clk cm pwl(${clk_pwl})
VCM cm 0 pwl(0 0 1 0)
VDF d dm pwl(${d_pwl})
VDM dm 0 pwl(0 0 1 0)
VRF reset_b rm pwl(${rb_pwl})
VRM rm 0 pwl(0 0 1 0)
X1 ${inst} ${subckt}
CL q 0 ${cload}

.control
set noaskquit
let tc50 = ${t_clk50}
let rampm = ${ramp_move}
let fracm = ${frac_move}
let pushout = ${pushout}
let res = ${resolution}
let capture = ${capture}
let want = ${want_high}
let tref = 0
let pass = 0
let tcq = 0
let qchk = 0
let x = ${x_hi}
let lo = ${x_lo}
let hi = ${x_hi}
let iter = 0
let runs = 0
* first run: relaxed (x_hi) sets tref; second: x_lo must fail (or, for a pulse width,
* may pass at the ramp limit and is then the answer); then bisection
while runs lt 200
  let tm = tc50 + ${sign} * x - fracm * rampm
  let tme = tm + rampm
  alter @${move_src}[pwl] = [ 0 0 $$&tm 0 $$&tme ${move_dv} ]
  tran ${tstep} ${tstop}
  meas tran qchk_m find v(q) at=${t_check}
  let qchk = qchk_m
  if capture
    meas tran tq_m when v(q)=${vout} ${q_dir}=1 td=${t_clk}
    let tcq = tq_m - tc50 - ${tq_shift} * x
    if want
      let okq = qchk gt ${vout}
    else
      let okq = qchk lt ${vout}
    end
    if runs eq 0
      let tref = tcq
    end
    let pass = okq * (tcq le (1 + pushout) * tref)
  else
    meas tran qmax_m max v(q) from=${t_clk} to=${t_check}
    let pass = qmax_m lt pushout * ${vdd}
  end
  destroy all
  if runs eq 0
    if pass eq 0
      echo "YOVMIN relaxed_failed"
      quit
    end
    echo "YOVMIN tref $$&tref"
    let x = lo
  else
    if runs eq 1
      if pass
        if ${lo_may_pass}
          let hi = lo
          break
        end
        echo "YOVMIN x_lo_passes"
        quit
      end
    else
      if pass
        let hi = x
      else
        let lo = x
      end
    end
    if hi - lo lt res
      break
    end
    let x = (hi + lo) / 2
  end
  let runs = runs + 1
end
echo "YOVMIN x_pass $$&hi"
echo "YOVMIN x_fail $$&lo"
echo "YOVMIN runs $$&runs"
quit
.endc
.end
