# small configuration for the datasheet table tests
kind = "models"
kit  = "ihp-sg13g2"

[[spec]]
name   = "window"
figure = "alpha.level"
min    = -15
max    = 15
unit   = "mV"
about  = "level window"

[[spec]]
name   = "ceiling"
figure = "beta.time_ns"
max    = 300
unit   = "ns"
about  = "time ceiling"
