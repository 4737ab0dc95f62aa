meas tran ${name} integ i(${src}) from=${t0} to=${t1}
echo "YOVMIN ${name} $$&${name}"
