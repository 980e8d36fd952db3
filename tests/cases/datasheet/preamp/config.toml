# ----------------------------------------------------------------------------
# config.toml  Preamp sign-off configuration of the datasheet fixture
# ----------------------------------------------------------------------------

include = ["preamp/limits.toml", "preamp/rows.toml"]

[library]
cells     = ["pair_in_preamp", "pair_load_preamp", "pair_m6_preamp", "mirror_p_preamp",
             "caparray_preamp", "ecg_preamp"]
layout    = "build/mag/{cell}.mag"
schematic = "build/spice/{cell}.spice"

[[cell]]
name   = "ecg_preamp"
layout = ""
