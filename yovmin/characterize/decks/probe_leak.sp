* --- leakage gmin probe ${tag}: one operating point at gmin ${gmin} S (does it converge?)
${alters}
option gmin=${gmin} itl1=10000
op
echo "YOVMIN ${name} 1"
