let ${name} = @m.x${name}.m${model}[vth]
echo "YOVMIN ${name} $$&${name}"
