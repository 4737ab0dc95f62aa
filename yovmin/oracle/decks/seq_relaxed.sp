meas tran ${ref}_t_q when v(q)=${vmid} ${out_dir}=1 td=${t0}
let ${ref}_tref = ${ref}_t_q - ${t_ref}
echo "ORACLE ${ref}_tref $$&${ref}_tref"
set ${ref}_tref = "$$&${ref}_tref"
