include = "tests/cases/sim_summary/limits.toml"

[[spec]]
name   = "own_c"
figure = "gamma.level"
max    = 1
