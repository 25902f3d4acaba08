{levels}
op
let out_{vector} = v({output})
let leakage_{vector} = -i(vdd) * {vdd}{input_power}
echo "ubage out_{vector} $&out_{vector}"
echo "ubage leakage_{vector} $&leakage_{vector}"
