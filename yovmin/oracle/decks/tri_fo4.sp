* yovmin oracle FO4 reference: ${title}
* inv_1 behind two inv_1 shaping stages, loaded by four inv_1; delay c 50 % -> y 50 %
.option temp=${temp} gmin=${gmin} reltol=1e-4
.lib "${model_lib}" ${section}
.include "${netlist}"
${stages}
vdd vdd 0 ${vdd}
va a 0 pwl(0 0 1 0)
.control
set noaskquit
* coarse: window w grows x4 (at most ${growths} times) until y has settled after both edges;
* a rises at w/20 (y falls), falls at w/2 (y rises), each over w/200
set settled = 0
let w = ${window}
let g = 0
while g <= ${growths}
  let t0 = w / 20
  let t0e = t0 + w / 200
  let t1 = w / 2
  let t1e = t1 + w / 200
  alter @va[pwl] = [ 0 0 $$&t0 0 $$&t0e ${vdd} $$&t1 ${vdd} $$&t1e 0 ]
  let tmax = w / ${coarse_points}
  tran $$&tmax $$&w 0 $$&tmax
  meas tran ylow find v(y) at=$$&t1
  let yend = v(y)[length(time) - 1]
  let ok = 0
  if ylow < ${vsettle}
    if yend > ${vdd} - ${vsettle}
      let ok = 1
    end
  end
  if ok
    meas tran tf1 when v(y)=${vhi} fall=1
    meas tran tf2 when v(y)=${vlo} fall=1
    meas tran tr1 when v(y)=${vlo} rise=1
    meas tran tr2 when v(y)=${vhi} rise=1
    let ftr = tf2 - tf1
    if tr2 - tr1 < ftr
      let ftr = tr2 - tr1
    end
    let fmax = ftr / ${steps}
    set s_fmax = "$$&fmax"
    set s_w = "$$&w"
    set settled = 1
    echo "ORACLE growths $$&g"
    destroy all
    break
  end
  destroy all
  let w = w * 4
  let g = g + 1
end
* fine: the same waveform, maximum step = y's shorter 20-80 % time / ${steps}
if $$settled
  tran $$s_fmax $$s_w 0 $$s_fmax
  meas tran cell_fall trig v(c) val=${vmid} rise=1 targ v(y) val=${vmid} fall=1
  meas tran cell_rise trig v(c) val=${vmid} fall=1 targ v(y) val=${vmid} rise=1
  let yend = v(y)[length(time) - 1]
  echo "ORACLE cell_fall $$&cell_fall"
  echo "ORACLE cell_rise $$&cell_rise"
  echo "ORACLE yend $$&yend"
end
quit
.endc
.end
