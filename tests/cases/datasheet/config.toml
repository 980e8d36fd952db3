# ----------------------------------------------------------------------------
# config.toml  Sign-off configuration of the datasheet fixture
# ----------------------------------------------------------------------------

include = "limits.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "iq"
deck = "benches/iq.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "mc"
deck = "benches/mc.sp"

[[bench]]
name = "tune"
deck = "benches/tune.sp"

[[bench]]
name = "powerup"
deck = "benches/powerup.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "dr"
deck = "benches/dr.sp"

[[spec]]
name    = "filter_powerup_x"
figure  = "powerup.x_dev_mv"
max     = 5
unit    = "mV"
about   = "worst stage X level 20 ms after the ramp"
cell    = "gmc_lpf4"
corners = ["ss", "ff"]
at      = {temp = [0, 70]}
reason  = "power-up is specified at the slow-cold and fast-hot edges"

[[spec]]
name    = "noise_out"
figure  = "noise.noise_out_uvrms"
max     = 30
unit    = "uV"
about   = "output noise, 0.05 Hz to 150 Hz"
cell    = "gmc_lpf4"
at      = {temp = [0, 27, 70]}
stretch = true

[[spec]]
name    = "dr_amp"
figure  = "dr.amp_1pct_mvrms"
unit    = "mV"
about   = "input amplitude at 1 % THD, 20 Hz"
cell    = "gmc_lpf4"
stretch = true

[[spec]]
name    = "dr_db"
figure  = "dr.dr_db"
min     = 40
unit    = "dB"
about   = "dynamic range"
cell    = "gmc_lpf4"
stretch = true

[[fault]]
patch = "tests/faults/ring_spacing.patch"
build = "make cells WLK_CELLS=pair_n_ptap_a"
fails = "drc:pair_n_ptap_a"

[[fault]]
name  = "half_caps_f3db"
patch = "tests/faults/half_caps.patch"
build = "make cells WLK_CELLS=gmc_lpf4"
fails = "spec:f3db"
