{window}
let t2_{index} = {edge_end} + settle_{index}
let stop_{index} = t2_{index} + {ramp} + settle_{index}
echo "ubage cap_{index} $&cap_{index}"
echo "ubage settle_{index} $&settle_{index}"
echo "ubage t2_{index} $&t2_{index}"
echo "ubage stop_{index} $&stop_{index}"
set run_cap = "$&cap_{index}"
set run_t2 = "$&t2_{index}"
set run_stop = "$&stop_{index}"
let t2_before_{index} = t2_{index} - 0.01p
let stop_before_{index} = stop_{index} - 0.01p
set run_t2_before = "$&t2_before_{index}"
set run_stop_before = "$&stop_before_{index}"
alterparam load = {load}
alterparam t2 = $run_t2
reset
tran $run_cap $run_stop 0 $run_cap
meas tran delay_a_{index} trig v({pin}) val={input_rise} rise=1 targ v({output}) val={output_a} {edge_a}=1
meas tran slew_a_{index} trig v({output}) val={slew_a_start} {edge_a}=1 targ v({output}) val={slew_a_end} {edge_a}=1
meas tran delay_b_{index} trig v({pin}) val={input_fall} td=$run_t2_before fall=1 targ v({output}) val={output_b} td=$run_t2_before {edge_b}=1
meas tran slew_b_{index} trig v({output}) val={slew_b_start} td=$run_t2_before {edge_b}=1 targ v({output}) val={slew_b_end} td=$run_t2_before {edge_b}=1
let internal = i(vdd) + i(vload)
meas tran charge_a_{index} integ i(vdd) from={t1} to=$run_t2
meas tran charge_b_{index} integ i(vdd) from=$run_t2 to=$run_stop
meas tran internal_a_{index} integ internal from={t1} to=$run_t2
meas tran internal_b_{index} integ internal from=$run_t2 to=$run_stop
meas tran settled_a_{index} find v({output}) at=$run_t2
meas tran settled_b_{index} find v({output}) at=$run_stop_before
echo "ubage delay_a_{index} $&delay_a_{index}"
echo "ubage slew_a_{index} $&slew_a_{index}"
echo "ubage delay_b_{index} $&delay_b_{index}"
echo "ubage slew_b_{index} $&slew_b_{index}"
echo "ubage charge_a_{index} $&charge_a_{index}"
echo "ubage charge_b_{index} $&charge_b_{index}"
echo "ubage internal_a_{index} $&internal_a_{index}"
echo "ubage internal_b_{index} $&internal_b_{index}"
echo "ubage settled_a_{index} $&settled_a_{index}"
echo "ubage settled_b_{index} $&settled_b_{index}"
