* yovmin oracle figure: ${title}
* --- options (gmin: see dut.GMIN_S; the fit's sweep used the same 1e-15 S).  abstol: these operating
* points read the same at 1e-12, 1e-15 and 1e-18 A; a .dc sweep at the default 1e-12 A reads 3-5 % low
* between ~1e-13 and ~3e-11 A (pfet_01v8_hvt -40 C, nfet_01v8 25 C), so the tight value is kept
.option temp=${temp} gmin=${gmin} abstol=${abstol}
* --- models (the section sets scale=1u: w and l below are in um)
.lib "${model_lib}" ${section}
* --- the device: source and bulk at 0; a pFET's gate and drain go negative (magnitudes compared)
xm d g 0 0 sky130_fd_pr__${device} w=${w_um} l=${l_um}
vg g 0 0
vd d 0 0
* --- one operating point per (Vgs, Vds); drain current magnitude echoed as ORACLE <name> <A>
.control
set noaskquit
${points}
quit
.endc
.end
