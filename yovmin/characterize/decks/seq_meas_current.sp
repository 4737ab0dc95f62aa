meas tran ${name} avg i(vpwr) from=${t0} to=${t1}
echo "YOVMIN ${name} $$&${name}"
meas tran ${name}_q find v(q) at=${t1}
echo "YOVMIN ${name}_q $$&${name}_q"
