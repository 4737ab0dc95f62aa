* yovmin vth_mc: mismatch Monte Carlo of the two inv_1 devices (vth and subthreshold Id per sample)
* ---------------------------------------------------------------- options
.option temp=${temp_C}
.option scale=1.0u
.option gmin=${gmin}
* ---------------------------------------------------------------- models (mismatch corner: agauss drawn per instance)
.lib "${model_lib}" ${corner}
* ---------------------------------------------------------------- devices at inv_1 sizes, biased at |Vgs| = |Vds| = vbias
XN dn gn 0 0 sky130_fd_pr__nfet_01v8 w=${wn_um} l=${ln_um}
XP dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=${wp_um} l=${lp_um}
Vgn gn 0 ${vbias}
Vdn dn 0 ${vbias}
Vgp gp 0 -${vbias}
Vdp dp 0 -${vbias}
* ---------------------------------------------------------------- control
* setseed then reset: every reset redraws agauss, reproducibly from the seed (no .option seed here,
* which would make every sample identical; TOOLCHAIN_NOTES section 3)
.control
setseed ${seed}
let k = 0
while k < ${samples}
  reset
  op
  let vn = @m.xn.msky130_fd_pr__nfet_01v8[vth]
  let vp = @m.xp.msky130_fd_pr__pfet_01v8_hvt[vth]
  let in = -i(vdn)
  let ip = i(vdp)
  echo "YOVMIN s$$&k $$&vn $$&vp $$&in $$&ip"
  destroy all
  let k = k + 1
end
echo "YOVMIN samples $$&k"
.endc
.end
