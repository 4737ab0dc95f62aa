let vth_${tag}_${dev} = @m.x${k}.${dev}.m${model}[vth]
echo "YOVMIN vth_${tag}_${dev} $$&vth_${tag}_${dev}"
