* path deck with no load on its .param line
.param slew=30p ramp='slew/0.8' start=100p second=700p
CLOAD out 0 50f
.end
