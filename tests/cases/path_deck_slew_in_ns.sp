* path deck with its slew in ns
.param slew=0.03n load=50f
.end
