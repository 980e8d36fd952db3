# ----------------------------------------------------------------------
# study.toml  Three crossings of the study for the report tests
# ----------------------------------------------------------------------

name = "gmc_lpf4_crossings"
kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt_typ_3v3_27"
process = "tt"
vdd     = 3.3
temp    = 27
params  = {ibias = 1e-08, vcm = 0.9}

[[corner]]
name    = "ss_high_3v0_70"
process = "ss"
vdd     = 3.0
temp    = 70
res     = "high"
cap     = "high"
params  = {ibias = 1e-08, vcm = 0.9}

[[corner]]
name    = "ff_low_3v6_0"
process = "ff"
vdd     = 3.6
temp    = 0
res     = "low"
cap     = "low"
params  = {ibias = 1e-08, vcm = 0.9}

[[bench]]
name = "ac"
deck = "benches/ac.sp"
post = "python3 benches/ac_post.py"

[[bench]]
name = "iq"
deck = "benches/iq.sp"

[[spec]]
name    = "f3db.tt_typ_3v3_27"
figure  = "ac.f3db_hz"
min     = 105
max     = 200
unit    = "Hz"
about   = "cascade -3 dB frequency"
cell    = "gmc_lpf4"
corners = ["tt_typ_3v3_27"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "f3db.ss_high_3v0_70"
figure  = "ac.f3db_hz"
min     = 105
max     = 200
unit    = "Hz"
about   = "cascade -3 dB frequency"
cell    = "gmc_lpf4"
corners = ["ss_high_3v0_70"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "f3db.ff_low_3v6_0"
figure  = "ac.f3db_hz"
min     = 105
max     = 200
unit    = "Hz"
about   = "cascade -3 dB frequency"
cell    = "gmc_lpf4"
corners = ["ff_low_3v6_0"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "atten_2k.tt_typ_3v3_27"
figure  = "ac.atten_2k_db"
min     = 45
unit    = "dB"
about   = "attenuation at 2 kHz"
cell    = "gmc_lpf4"
corners = ["tt_typ_3v3_27"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "atten_2k.ss_high_3v0_70"
figure  = "ac.atten_2k_db"
min     = 45
unit    = "dB"
about   = "attenuation at 2 kHz"
cell    = "gmc_lpf4"
corners = ["ss_high_3v0_70"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "atten_2k.ff_low_3v6_0"
figure  = "ac.atten_2k_db"
min     = 45
unit    = "dB"
about   = "attenuation at 2 kHz"
cell    = "gmc_lpf4"
corners = ["ff_low_3v6_0"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "iq.tt_typ_3v3_27"
figure  = "iq.iq_na"
max     = 400
unit    = "nA"
about   = "quiescent current"
cell    = "gmc_lpf4"
corners = ["tt_typ_3v3_27"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "iq.ss_high_3v0_70"
figure  = "iq.iq_na"
max     = 400
unit    = "nA"
about   = "quiescent current"
cell    = "gmc_lpf4"
corners = ["ss_high_3v0_70"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "iq.ff_low_3v6_0"
figure  = "iq.iq_na"
max     = 400
unit    = "nA"
about   = "quiescent current"
cell    = "gmc_lpf4"
corners = ["ff_low_3v6_0"]
reason  = "one crossing of the corner study, so each row holds a single corner"
