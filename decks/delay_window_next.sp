let cap_{index} = min(slew_a_{previous}, slew_b_{previous}) / {steps_per_slew}
let settle_{index} = {settle_base} + {settle_slews} * max(slew_a_{previous}, slew_b_{previous}) * {load_ratio}
