# ----------------------------------------------------------------------
# study.toml  Three crossings of the preamp's study for the report tests
# ----------------------------------------------------------------------

name = "ecg_preamp_crossings"
kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt_typ_3v3_27"
process = "tt"
vdd     = 3.3
temp    = 27
params  = {ibias = 5e-07, vcm = 0.9, cload = 5e-12}

[[corner]]
name    = "ss_low_3v0_0"
process = "ss"
vdd     = 3.0
temp    = 0
res     = "low"
cap     = "low"
params  = {ibias = 5e-07, vcm = 0.9, cload = 5e-12}

[[corner]]
name    = "ff_high_3v0_70"
process = "ff"
vdd     = 3.0
temp    = 70
res     = "high"
cap     = "high"
params  = {ibias = 5e-07, vcm = 0.9, cload = 5e-12}

[[bench]]
name = "ol"
deck = "benches/preamp/ol.sp"

[[bench]]
name = "noise"
deck = "benches/preamp/noise.sp"
post = "python3 benches/preamp/noise_int.py"

[[bench]]
name = "iq"
deck = "benches/preamp/iq.sp"

[[spec]]
name    = "a0.tt_typ_3v3_27"
figure  = "ol.a0_db"
min     = 80
unit    = "dB"
about   = "open-loop gain at 1 Hz"
cell    = "ecg_preamp"
corners = ["tt_typ_3v3_27"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "a0.ss_low_3v0_0"
figure  = "ol.a0_db"
min     = 80
unit    = "dB"
about   = "open-loop gain at 1 Hz"
cell    = "ecg_preamp"
corners = ["ss_low_3v0_0"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "a0.ff_high_3v0_70"
figure  = "ol.a0_db"
min     = 80
unit    = "dB"
about   = "open-loop gain at 1 Hz"
cell    = "ecg_preamp"
corners = ["ff_high_3v0_70"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "ugf.tt_typ_3v3_27"
figure  = "ol.ugf_khz"
min     = 50
unit    = "kHz"
about   = "open-loop unity-gain frequency with 5 pF on OUT"
cell    = "ecg_preamp"
corners = ["tt_typ_3v3_27"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "ugf.ss_low_3v0_0"
figure  = "ol.ugf_khz"
min     = 50
unit    = "kHz"
about   = "open-loop unity-gain frequency with 5 pF on OUT"
cell    = "ecg_preamp"
corners = ["ss_low_3v0_0"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "ugf.ff_high_3v0_70"
figure  = "ol.ugf_khz"
min     = 50
unit    = "kHz"
about   = "open-loop unity-gain frequency with 5 pF on OUT"
cell    = "ecg_preamp"
corners = ["ff_high_3v0_70"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "pm.tt_typ_3v3_27"
figure  = "ol.pm_deg"
min     = 60
unit    = "deg"
about   = "phase margin with 5 pF on OUT"
cell    = "ecg_preamp"
corners = ["tt_typ_3v3_27"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "pm.ss_low_3v0_0"
figure  = "ol.pm_deg"
min     = 60
unit    = "deg"
about   = "phase margin with 5 pF on OUT"
cell    = "ecg_preamp"
corners = ["ss_low_3v0_0"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "pm.ff_high_3v0_70"
figure  = "ol.pm_deg"
min     = 60
unit    = "deg"
about   = "phase margin with 5 pF on OUT"
cell    = "ecg_preamp"
corners = ["ff_high_3v0_70"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "noise.tt_typ_3v3_27"
figure  = "noise.noise_uvrms"
max     = 4.5
unit    = "uVrms"
about   = "input-referred noise from 0.05 Hz to 150 Hz"
cell    = "ecg_preamp"
corners = ["tt_typ_3v3_27"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "noise.ss_low_3v0_0"
figure  = "noise.noise_uvrms"
max     = 4.5
unit    = "uVrms"
about   = "input-referred noise from 0.05 Hz to 150 Hz"
cell    = "ecg_preamp"
corners = ["ss_low_3v0_0"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "noise.ff_high_3v0_70"
figure  = "noise.noise_uvrms"
max     = 4.5
unit    = "uVrms"
about   = "input-referred noise from 0.05 Hz to 150 Hz"
cell    = "ecg_preamp"
corners = ["ff_high_3v0_70"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "noise_int.tt_typ_3v3_27"
figure  = "noise.noise_int_dev_pct"
max     = 2
unit    = "%"
about   = "distance of the noise total from the post's integration of the written input spectrum"
cell    = "ecg_preamp"
corners = ["tt_typ_3v3_27"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "noise_int.ss_low_3v0_0"
figure  = "noise.noise_int_dev_pct"
max     = 2
unit    = "%"
about   = "distance of the noise total from the post's integration of the written input spectrum"
cell    = "ecg_preamp"
corners = ["ss_low_3v0_0"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "noise_int.ff_high_3v0_70"
figure  = "noise.noise_int_dev_pct"
max     = 2
unit    = "%"
about   = "distance of the noise total from the post's integration of the written input spectrum"
cell    = "ecg_preamp"
corners = ["ff_high_3v0_70"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "iq.tt_typ_3v3_27"
figure  = "iq.iq_ua"
max     = 5
unit    = "uA"
about   = "current from VDDA, reference included"
cell    = "ecg_preamp"
corners = ["tt_typ_3v3_27"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "iq.ss_low_3v0_0"
figure  = "iq.iq_ua"
max     = 5
unit    = "uA"
about   = "current from VDDA, reference included"
cell    = "ecg_preamp"
corners = ["ss_low_3v0_0"]
reason  = "one crossing of the corner study, so each row holds a single corner"

[[spec]]
name    = "iq.ff_high_3v0_70"
figure  = "iq.iq_ua"
max     = 5
unit    = "uA"
about   = "current from VDDA, reference included"
cell    = "ecg_preamp"
corners = ["ff_high_3v0_70"]
reason  = "one crossing of the corner study, so each row holds a single corner"
