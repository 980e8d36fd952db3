# ----------------------------------------------------------------------------
# limits.toml  Small specification table of the datasheet fixture
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
params  = {ibias = 10e-9, vcm = 0.9}

[[corner]]
name    = "ss"
process = "ss"
vdd     = 3.0
temp    = 27
res     = "high"
cap     = "high"
params  = {ibias = 10e-9, vcm = 0.9}

[[corner]]
name    = "ff"
process = "ff"
vdd     = 3.6
temp    = 27
res     = "low"
cap     = "low"
params  = {ibias = 10e-9, vcm = 0.9}

[[spec]]
name   = "f3db"
figure = "ac.f3db_hz"
min    = 105
max    = 200
unit   = "Hz"
about  = "cascade -3 dB frequency"
cell   = "gmc_lpf4"
at     = {temp = [0, 27, 70]}

[[spec]]
name   = "iq"
figure = "iq.iq_na"
max    = 400
unit   = "nA"
about  = "quiescent current from VDDA"
cell   = "gmc_lpf4"
at     = {temp = [0, 70]}

[[spec]]
name   = "psrr_100"
figure = "psrr.psrr_100hz_db"
min    = 40
unit   = "dB"
about  = "PSRR at 100 Hz"
cell   = "gmc_lpf4"

[[spec]]
name    = "mc_f3db"
figure  = "mc.f3db_dev_pct"
min     = -10
max     = 10
unit    = "%"
about   = "f-3dB of each mismatch sample against the typical value"
cell    = "gmc_lpf4"
samples = 4
corners = ["tt"]
reason  = "mismatch is specified at the typical corner"

[[spec]]
name   = "area"
figure = "gmc_lpf4.area_um2"
max    = 100000
unit   = "um2"
about  = "filter area"

[[spec]]
name    = "tune_lin"
figure  = "tune.tune_err_pct"
max     = 10
unit    = "%"
about   = "worst departure of f-3dB from proportional to IBIAS"
cell    = "gmc_lpf4"
stretch = true
