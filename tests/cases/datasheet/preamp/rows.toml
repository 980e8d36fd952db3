# ----------------------------------------------------------------------------
# rows.toml  Preamp benches and own row of the datasheet fixture
# ----------------------------------------------------------------------------

[[bench]]
name = "ol"
deck = "benches/preamp/ol.sp"

[[bench]]
name = "cmrr"
deck = "benches/preamp/cmrr.sp"

[[bench]]
name = "noise"
deck = "benches/preamp/noise.sp"
post = "python3 benches/preamp/noise_int.py"

[[bench]]
name = "offset"
deck = "benches/preamp/offset.sp"

[[bench]]
name = "iq"
deck = "benches/preamp/iq.sp"

[[spec]]
name   = "noise_int"
figure = "noise.noise_int_dev_pct"
max    = 2
unit   = "%"
about  = "distance of the noise total from the post's integration of the written input spectrum"
cell   = "ecg_preamp"
