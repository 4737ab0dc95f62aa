* yovmin oracle: input capacitance of a cell that holds state (${title})
* A latch's DC operating point is ambiguous (a .op sweep of dfrtp_1's CLK at 1.8 V landed Q at
* 1.8 V at 22 of 41 biases), so its pins are swept in one quasi-static transient that starts in
* reset and walks the stated states: each pin ramps up then down over ${ramp} s (far slower
* than the cell), the charge each ramp draws is integrated with .meas INTEG (gear steps of at
* most ${tmax} s), C = |Q| / VDD.
* --- options (gmin: see dut.GMIN_S)
.option temp=${temp} gmin=${gmin} method=gear reltol=1e-4
* --- models and netlist
.lib "${model_lib}" ${section}
.include "${netlist}"
* --- DUT and load
${dut}
${loads}
* --- supplies and inputs
vdd vdd 0 ${vdd}
${sources}
* --- analysis
.tran ${tmax} ${tstop} 0 ${tmax}
${meas}
.end
