{levels}
op
let out_{vector} = v({output})
let leakage_{vector} = -i(vdd) * {vdd}{input_power}
let supply_{vector} = -i(vdd)
echo "ubage out_{vector} $&out_{vector}"
echo "ubage leakage_{vector} $&leakage_{vector}"
echo "ubage supply_{vector} $&supply_{vector}"
