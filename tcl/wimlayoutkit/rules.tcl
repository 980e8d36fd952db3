# ----------------------------------------------------------------------
# rules.tcl  SKY130 layout rules used by the drawing code
# ----------------------------------------------------------------------

namespace eval wlk {
    variable rule_nm
    variable limit_um
}

# ---- Layout rules in nm --------------------------------------------------
# Each value is the periphery rule named beside it, or a library choice
# built from such rules where the name says so. m1_wide is the width
# from which metal1 needs m1_sp_wide (met1.3b, m1.3ab), and m4_wide the
# same for metal4 (met4.5b). lu_reach is the
# latch-up distance of LU.2, LU.2.1 and LU.3 as Magic's deck checks it:
# its grow steps from a tap contact add up to 14.915 um, short of the
# rule's 15 um.

array set wlk::rule_nm {
    grid             5
    diff_mv_w        290
    diff_mv_sp       300
    gate_l_min       500
    diff_ext         250
    poly_ext         130
    poly_sp          210
    poly_tap         55
    ct               170
    ct_sp            170
    ct_gate          55
    ct_diff_enc      40
    ct_diff_enc1     60
    ct_tap_enc1      120
    pc_poly_enc      50
    pc_poly_enc1     80
    pc_diff          190
    pc_pdiff         235
    li_w             170
    li_sp            170
    li_ct_enc1       80
    li_area          56100
    mcon             170
    mcon_sp          190
    m1_mcon_enc      30
    m1_mcon_enc1     60
    m1_w             140
    m1_sp            140
    m1_wide          3000
    m1_sp_wide       280
    m1_area          83000
    via1             260
    via1_sp          60
    via1_enc1        30
    m2_w             140
    m2_sp            140
    m2_area          67600
    via2             280
    via2_sp          120
    m2_via2_enc1     45
    m3_via2_enc      25
    m3_w             300
    m3_sp            300
    m3_area          240000
    mvdiff_mvtap     270
    mvndiff_mvptap   370
    mvpdiff_ptap     760
    tap_sp           270
    ndiff_nwell      340
    ptap_nwell       130
    nwell_pdiff_enc  330
    nwell_ntap_enc   330
    nwell_w          840
    nwell_sp_hv      2000
    dnw_w            3000
    dnw_nwell_out    400
    dnw_nwell_in     1030
    dnw_sp           6300
    capm_w           1000
    capm_via3        140
    capm_via2        100
    capm_m3_sp       1340
    via3             320
    m3_via3_enc1     30
    m4_via3_enc      5
    m4_sp            300
    m4_wide          3000
    m4_sp_wide       400
    via4             800
    m4_via4_enc      190
    m5_via4_enc      310
    m5_sp            1600
    lu_reach         14915
}

# ---- Parameter limits in um ------------------------------------------------

array set wlk::limit_um {
    w_min     0.42
    w_max     100
    l_min     0.5
    l_max     20
}

# ---- Access ----------------------------------------------------------------

# {min max} in um of a device's W or L, as a length spec takes it.
proc wlk::size_range {kind} {
    variable limit_um
    return [list $limit_um(${kind}_min) $limit_um(${kind}_max)]
}

# Length rule in Magic internal units (5 nm).
proc wlk::rule {name} {
    variable rule_nm
    if {[string match *_area $name] || ![info exists rule_nm($name)]} {
        error "wlk: no length rule named '$name'"
    }
    return [expr {$rule_nm($name) / $rule_nm(grid)}]
}

# Area rule in square internal units.
proc wlk::area_rule {name} {
    variable rule_nm
    if {![string match *_area $name] || ![info exists rule_nm($name)]} {
        error "wlk: no area rule named '$name'"
    }
    return [expr {$rule_nm($name) / ($rule_nm(grid) * $rule_nm(grid))}]
}
