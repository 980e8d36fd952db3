# ----------------------------------------------------------------------------
# limits.toml  Small preamp specification of the datasheet fixture
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

# ---- Corners ----------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
params  = {ibias = 0.5e-6, vcm = 0.9, cload = 5e-12}

[[corner]]
name    = "ss"
process = "ss"
vdd     = 3.0
temp    = 27
res     = "high"
cap     = "high"
params  = {ibias = 0.5e-6, vcm = 0.9, cload = 5e-12}

[[corner]]
name    = "ff"
process = "ff"
vdd     = 3.6
temp    = 27
res     = "low"
cap     = "low"
params  = {ibias = 0.5e-6, vcm = 0.9, cload = 5e-12}

# ---- Binding rows -----------------------------------------------------------

[[spec]]
name   = "a0"
figure = "ol.a0_db"
min    = 80
unit   = "dB"
about  = "open-loop gain at 1 Hz"
cell   = "ecg_preamp"
at     = {temp = [0, 70]}

[[spec]]
name   = "pm"
figure = "ol.pm_deg"
min    = 60
unit   = "deg"
about  = "phase margin with 5 pF on OUT"
cell   = "ecg_preamp"

[[spec]]
name    = "offset"
figure  = "offset.vos_mv"
min     = -3
max     = 3
unit    = "mV"
about   = "input offset of each mismatch sample"
cell    = "ecg_preamp"
samples = 4
corners = ["tt"]
reason  = "mismatch is specified at the typical corner"

[[spec]]
name   = "iq"
figure = "iq.iq_ua"
max    = 5
unit   = "uA"
about  = "current from VDDA, reference included"
cell   = "ecg_preamp"
at     = {temp = [0, 70]}

[[spec]]
name   = "area"
figure = "ecg_preamp.area_um2"
max    = 50000
unit   = "um2"
about  = "preamp area, 0.05 mm2"

# ---- Stretch rows -----------------------------------------------------------

[[spec]]
name    = "cmrr_110"
figure  = "cmrr.cmrr_60hz_db"
min     = 110
unit    = "dB"
about   = "CMRR at 60 Hz of each mismatch sample"
cell    = "ecg_preamp"
samples = 4
corners = ["tt"]
reason  = "mismatch is specified at the typical corner"
stretch = true

[[spec]]
name    = "iq_low"
figure  = "iq.iq_ua"
max     = 2
unit    = "uA"
about   = "current from VDDA, reference included"
cell    = "ecg_preamp"
stretch = true

[[spec]]
name    = "chain_noise"
figure  = "chain.noise_uvrms"
max     = 4.5
unit    = "uVrms"
about   = "noise of the preamp and filter referred to INP"
cell    = "ecg_preamp"
stretch = true
