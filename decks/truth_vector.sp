{levels}
op
let out_{vector} = v({output})
let supply_{vector} = i(vss){input_current}
let leakage_{vector} = supply_{vector} * {vdd}{input_power}
echo "ubage out_{vector} $&out_{vector}"
echo "ubage leakage_{vector} $&leakage_{vector}"
echo "ubage supply_{vector} $&supply_{vector}"
