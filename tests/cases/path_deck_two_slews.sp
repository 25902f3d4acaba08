* path deck that sets the slew twice
.param slew=30p load=50f
.param slew=40p
.end
