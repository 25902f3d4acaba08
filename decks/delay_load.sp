alterparam load = {load}
alterparam t2 = {t2}
reset
tran {max_step} {stop} 0 {max_step}
meas tran delay_a_{index} trig v({pin}) val={input_rise} rise=1 targ v({output}) val={output_a} {edge_a}=1
meas tran slew_a_{index} trig v({output}) val={slew_a_start} {edge_a}=1 targ v({output}) val={slew_a_end} {edge_a}=1
meas tran delay_b_{index} trig v({pin}) val={input_fall} td={t2_before} fall=1 targ v({output}) val={output_b} td={t2_before} {edge_b}=1
meas tran slew_b_{index} trig v({output}) val={slew_b_start} td={t2_before} {edge_b}=1 targ v({output}) val={slew_b_end} td={t2_before} {edge_b}=1
meas tran charge_a_{index} integ i(vdd) from={t1} to={t2}
meas tran charge_b_{index} integ i(vdd) from={t2} to={stop}
meas tran settled_a_{index} find v({output}) at={t2}
meas tran settled_b_{index} find v({output}) at={stop_before}
meas tran current_a_{index} find i(vdd) at={t2}
meas tran current_b_{index} find i(vdd) at={stop_before}
echo "ubage delay_a_{index} $&delay_a_{index}"
echo "ubage slew_a_{index} $&slew_a_{index}"
echo "ubage delay_b_{index} $&delay_b_{index}"
echo "ubage slew_b_{index} $&slew_b_{index}"
echo "ubage charge_a_{index} $&charge_a_{index}"
echo "ubage charge_b_{index} $&charge_b_{index}"
echo "ubage settled_a_{index} $&settled_a_{index}"
echo "ubage settled_b_{index} $&settled_b_{index}"
echo "ubage current_a_{index} $&current_a_{index}"
echo "ubage current_b_{index} $&current_b_{index}"
