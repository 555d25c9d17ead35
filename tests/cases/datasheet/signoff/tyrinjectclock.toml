include = "signoff/tyrinjectclock.limits.toml"

[[spec]]
name = "first_cycle_correction_diff"
figure = "loop.first_cycle_correction_diff"
max = 0.05
about = "first cycle correction diff of the case"
