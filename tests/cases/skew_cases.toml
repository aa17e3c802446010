# RECOVERY WITHIN 10 PERCENT

[[recovery]]
name = "24MHz_plus10ps"
frequency_mhz = 24.0
coherent = true
samples = 16384
skew_ps = 10.0
seed = 101

[[recovery]]
name = "24MHz_minus10ps"
frequency_mhz = 24.0
coherent = true
samples = 16384
skew_ps = -10.0
seed = 102

[[recovery]]
name = "24MHz_plus50ps"
frequency_mhz = 24.0
coherent = true
samples = 16384
skew_ps = 50.0
seed = 103

[[recovery]]
name = "24MHz_minus50ps"
frequency_mhz = 24.0
coherent = true
samples = 16384
skew_ps = -50.0
seed = 104

[[recovery]]
name = "24MHz_plus10ps_noisy"
frequency_mhz = 24.0
coherent = true
samples = 16384
skew_ps = 10.0
noise_lsb = 0.25
seed = 105

[[recovery]]
name = "11MHz_plus10ps"
frequency_mhz = 11.0
coherent = true
samples = 65536
skew_ps = 10.0
seed = 111

[[recovery]]
name = "11MHz_minus10ps"
frequency_mhz = 11.0
coherent = true
samples = 65536
skew_ps = -10.0
seed = 112

[[recovery]]
name = "11MHz_plus50ps"
frequency_mhz = 11.0
coherent = true
samples = 65536
skew_ps = 50.0
seed = 113

[[recovery]]
name = "11MHz_minus50ps"
frequency_mhz = 11.0
coherent = true
samples = 65536
skew_ps = -50.0
seed = 114

[[recovery]]
name = "7MHz_plus10ps"
frequency_mhz = 7.0
coherent = true
samples = 131072
skew_ps = 10.0
seed = 121

[[recovery]]
name = "7MHz_minus50ps"
frequency_mhz = 7.0
coherent = true
samples = 131072
skew_ps = -50.0
seed = 122

# NEAR FS/4 AND FS/2: REFUSED OR WITHIN 10 PERCENT

[[marginal]]
name = "12.5MHz_phase0"
frequency_mhz = 12.5
coherent = false
phase = 0.0
samples = 16384
skew_ps = 10.0
seed = 201

[[marginal]]
name = "12.5MHz_phase_quarter_pi"
frequency_mhz = 12.5
coherent = false
phase = 0.7853981633974483
samples = 16384
skew_ps = 10.0
seed = 202

[[marginal]]
name = "12.6MHz_4096"
frequency_mhz = 12.6
coherent = false
samples = 4096
skew_ps = 10.0
seed = 203

[[marginal]]
name = "24MHz_1024"
frequency_mhz = 24.0
coherent = false
samples = 1024
skew_ps = 10.0
seed = 204

# REFUSALS

[[refusal]]
name = "constant_512"
kind = "constant"
error = "WeakSignal"

[[refusal]]
name = "512_with_half_lsb_noise"
kind = "noise"
noise_lsb = 0.5
error = "WeakSignal"

[[refusal]]
name = "white_noise_4lsb"
kind = "noise"
noise_lsb = 4.0
error = "NoDominantTone"

[[refusal]]
name = "white_noise_40lsb"
kind = "noise"
noise_lsb = 40.0
error = "NoDominantTone"

[[refusal]]
name = "text_among_codes"
kind = "text"
error = "NonNumericRecord"

[[refusal]]
name = "odd_length"
kind = "drop_last"
error = "TruncatedRecord"

[[refusal]]
name = "short"
kind = "keep_first"
keep = 512
error = "TruncatedRecord"

[[refusal]]
name = "nan"
kind = "replace"
value = "nan"
error = "NonFiniteRecord"

[[refusal]]
name = "infinity"
kind = "replace"
value = "inf"
error = "NonFiniteRecord"

[[refusal]]
name = "code_1024"
kind = "replace"
value = "1024"
error = "CodeOutOfRange"

[[refusal]]
name = "code_minus_1"
kind = "replace"
value = "-1"
error = "CodeOutOfRange"
