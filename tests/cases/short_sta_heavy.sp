* the stimulus of the heavy deck for the tests of tcl/short.tcl
.param slew=20p ramp='slew/0.8' start=20p second=470p wire=6f buffer_wire=80f
