let cap_{index} = {max_step}
let settle_{index} = {settle}
