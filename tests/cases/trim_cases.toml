[[trim]]
name = "step2.0_start_plus65"
step_ps = 2.0
start_skew_ps = 65.0
samples = 16384
seed = 1000
expect = "converged"

[[trim]]
name = "step2.0_start_minus65"
step_ps = 2.0
start_skew_ps = -65.0
samples = 16384
seed = 2000
expect = "converged"
known_miss = "the trim reaches 31 x 2.0 = 62 ps above code 32, so -65 ps stops at -3 ps on the rail and the procedure reports the rail"

[[trim]]
name = "step4.5_start_plus65"
step_ps = 4.5
start_skew_ps = 65.0
samples = 16384
seed = 3000
expect = "converged"

[[trim]]
name = "step4.5_start_minus65"
step_ps = 4.5
start_skew_ps = -65.0
samples = 16384
seed = 4000
expect = "converged"

[[trim]]
name = "step2.0_start_plus65_noisy"
step_ps = 2.0
start_skew_ps = 65.0
samples = 16384
noise_lsb = 0.25
seed = 7000
expect = "converged"

[[trim]]
name = "step4.5_start_minus65_noisy"
step_ps = 4.5
start_skew_ps = -65.0
samples = 16384
noise_lsb = 0.25
seed = 8000
expect = "converged"

[[trim]]
name = "step0.5_rail_low"
step_ps = 0.5
start_skew_ps = 65.0
samples = 16384
seed = 5000
expect = "rail"

[[trim]]
name = "step0.5_rail_high"
step_ps = 0.5
start_skew_ps = -65.0
samples = 16384
seed = 6000
expect = "rail"

[[trim]]
name = "step2.0_rail_high"
step_ps = 2.0
start_skew_ps = -65.0
samples = 16384
seed = 2000
expect = "rail"
