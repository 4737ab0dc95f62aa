* --- ${key}: ${what}
alter cz = ${cload}
alter @va[pwl] = [ ${a_pwl} ]
alter @vte_b[pwl] = [ ${te_pwl} ]
alter @vgz[pwl] = [ ${gz_pwl} ]
alter @vlz[pwl] = [ ${lz_pwl} ]
* coarse: the window, from ${window} (at least ${window_min}), grows x4 (at most ${growths} times) until Z ends within ${vsettle} V of ${vfinal} V
set ${key}_settled = 0
let ${key}_w = ${window}
if ${key}_w < ${window_min}
  let ${key}_w = ${window_min}
end
let ${key}_g = 0
while ${key}_g <= ${growths}
  let ${key}_tstop = ${t0} + ${ramp} + ${key}_w
  let ${key}_tmax = (${ramp} + ${key}_w) / ${coarse_points}
  tran $$&${key}_tmax $$&${key}_tstop 0 $$&${key}_tmax
  let ${key}_cend = v(z)[length(time) - 1]
  if abs(${key}_cend - ${vfinal}) < ${vsettle}
    meas tran ${key}_clo when v(z)=${vlo} cross=1 td=${t0}
    meas tran ${key}_chi when v(z)=${vhi} cross=1 td=${t0}
    let ${key}_tr = abs(${key}_chi - ${key}_clo)
    let ${key}_fmax = ${key}_tr / ${steps}
    if ${ramp} / ${steps} < ${key}_fmax
      let ${key}_fmax = ${ramp} / ${steps}
    end
    let ${key}_fend = ${key}_c${late} + 2 * ${key}_tr + ${ramp}
    set s_${key}_fmax = "$$&${key}_fmax"
    set s_${key}_fend = "$$&${key}_fend"
    set ${key}_settled = 1
    set s_wlast = "$$&${key}_w"
    echo "ORACLE ${key}_growths $$&${key}_g"
    destroy all
    break
  end
  destroy all
  let ${key}_w = ${key}_w * 4
  let ${key}_g = ${key}_g + 1
end
* fine: maximum step = the shorter of the input ramp and Z's 20-80 % time / ${steps}
if $$${key}_settled
  tran $$s_${key}_fmax $$s_${key}_fend 0 $$s_${key}_fmax
  meas tran ${key}_t_in when v(${rel})=${vin} cross=1
  meas tran ${key}_z0 find v(z) at=${t0}
  let ${key}_vth = ${zw} * ${key}_z0 + ${zc}
  meas tran ${key}_t_mid when v(z)=$$&${key}_vth cross=1 td=${t0}
  meas tran ${key}_t_lo when v(z)=${vlo} cross=1 td=${t0}
  meas tran ${key}_t_hi when v(z)=${vhi} cross=1 td=${t0}
  let ${key}_vend = v(z)[length(time) - 1]
  echo "ORACLE ${key}_t_in $$&${key}_t_in"
  echo "ORACLE ${key}_z0 $$&${key}_z0"
  echo "ORACLE ${key}_vth $$&${key}_vth"
  echo "ORACLE ${key}_t_mid $$&${key}_t_mid"
  echo "ORACLE ${key}_t_lo $$&${key}_t_lo"
  echo "ORACLE ${key}_t_hi $$&${key}_t_hi"
  echo "ORACLE ${key}_vend $$&${key}_vend"
  destroy all
end
