* the stimulus of the light deck for the tests of tcl/short.tcl
.param slew=20p ramp='slew/0.8' start=20p second=270p wire=0.2f buffer_wire=2f
