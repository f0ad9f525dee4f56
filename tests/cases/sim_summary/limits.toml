# small configuration for the make sim summary tests
kind = "models"
kit  = "ihp-sg13g2"

[[spec]]
name   = "gain_a"
figure = "alpha.gain"
min    = 1

[[spec]]
name    = "gain_a_stretch"
figure  = "alpha.gain"
min     = 2
stretch = true

[[spec]]
name   = "time_b"
figure = "beta.time_ns"
max    = 300
