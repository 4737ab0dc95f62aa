meas tran ${name} avg i(vpwr) from=${t0} to=${t1}
echo "YOVMIN ${name} $$&${name}"
