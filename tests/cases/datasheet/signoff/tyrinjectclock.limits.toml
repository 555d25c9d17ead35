kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.700
temp = 25
params = { rscale = 1.0, cscale = 1.0, cwire = 1.5e-16 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = { rscale = 1.15, cscale = 1.15, cwire = 1.725e-16 }

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = { rscale = 0.85, cscale = 0.85, cwire = 1.275e-16 }

[[spec]]
name = "osc_fmin"
figure = "osc.fmin_ghz"
max = 2.8
unit = "GHz"
about = "osc fmin of the case"

[[spec]]
name = "osc_fmax"
figure = "osc.fmax_ghz"
min = 4.8
unit = "GHz"
about = "osc fmax of the case"

[[spec]]
name = "dj_pp"
figure = "loop.dj_pp_ps"
max = 5
unit = "ps"
about = "dj pp of the case"

[[spec]]
name = "ref_spur"
figure = "loop.spur_dbc"
max = -30
unit = "dBc"
about = "ref spur of the case"

[[spec]]
name = "ref_spur_stretch"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"
stretch = true
about = "ref spur stretch of the case"

[[spec]]
name = "rj_rms"
figure = "model.rj_rms_ps"
max = 4
unit = "ps"
about = "rj rms of the case"

[[spec]]
name = "lock_time"
figure = "model.lock_time_us"
max = 3
unit = "us"
about = "lock time of the case"

[[spec]]
name = "lock_typical"
figure = "loop.locked"
min = 1
corners = ["tt"]
reason = "the closed loop of transistors must first lock at the typical corner alone"
about = "lock typical of the case"

[[spec]]
name = "step_agreement"
figure = "loop.step_error_pct"
max = 20
unit = "%"
about = "step agreement of the case"

[[spec]]
name = "duty_low"
figure = "duty.duty_min_pct"
min = 46
unit = "%"
corners = ["ss"]
reason = "the specification sets the duty cycle at the slow corner with fixed-seed mismatch"
about = "duty low of the case"

[[spec]]
name = "duty_high"
figure = "duty.duty_max_pct"
max = 54
unit = "%"
corners = ["ss"]
reason = "the specification sets the duty cycle at the slow corner with fixed-seed mismatch"
about = "duty high of the case"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 7
unit = "mW"
corners = ["tt"]
reason = "the specification sets power at the typical corner"
about = "power of the case"
