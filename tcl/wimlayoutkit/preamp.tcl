# ----------------------------------------------------------------------
# preamp.tcl  Two-stage Miller preamp from the library's primitives
# ----------------------------------------------------------------------

namespace eval wlk {
    variable preamp_ports {VDDA VSS INP INN OUT IBIAS}
}

# ---- Parameters ----------------------------------------------------------------

proc wlk::preamp_spec {} {
    set w [wlk::size_range w]
    set l [wlk::size_range l]
    return [list \
        {cell         cell} \
        {kit          kit} \
        {ibias        number {1e-9 1e-4}} \
        {i_pair       number {1e-9 1e-4}} \
        {i_second     number {1e-9 1e-4}} \
        [list in_w         length $w] \
        [list in_l         length $l] \
        {in_nf        count  {2 64}} \
        [list load_w       length $w] \
        [list load_l       length $l] \
        {load_nf      count  {2 64}} \
        [list m6_w         length $w] \
        [list m6_l         length $l] \
        {m6_nf        count  {2 64}} \
        [list mirror_w     length $w] \
        [list mirror_l     length $l] \
        [list mirror_cas_l length $l] \
        {mirror_units counts {2 64}} \
        {cap_unit_w   length {1 100}} \
        {cap_unit_l   length {1 100}} \
        {cap_grid     counts {1 32}}]
}

# Every part's dict is checked too, so that a dict that any part
# refuses writes no file; the error names the preamp's key.
proc wlk::preamp_check {params} {
    set who wlk::preamp
    wlk::check_params $who [wlk::preamp_spec] $params
    set units [dict get $params mirror_units]
    if {[llength $units] != 3} {
        wlk::bad $who mirror_units $units "is not three counts: IBIAS in, the tail and the second stage out"
    }
    if {[llength [dict get $params cap_grid]] != 2} {
        wlk::bad $who cap_grid [dict get $params cap_grid] "is not two counts, rows and columns"
    }
    set keys {
        pair_in_preamp   {in_nf in_w in_l}
        pair_load_preamp {load_nf load_w load_l}
        pair_m6_preamp   {m6_nf m6_w m6_l}
        mirror_p_preamp  {mirror_units mirror_w mirror_l mirror_cas_l}
        caparray_preamp  {cap_grid cap_unit_w cap_unit_l}
    }
    wlk::check_parts $who $params [wlk::preamp_parts $params] $keys
    lassign $units in tail second
    set ibias [dict get $params ibias]
    foreach {key want} [list i_pair [expr {$ibias * $tail / $in / 2.0}] i_second [expr {$ibias * $second / $in}]] {
        set have [dict get $params $key]
        if {abs($have / $want - 1) > 1e-6} {
            wlk::bad $who $key $have "differs from the [format %g $want] A that mirror_units $units make of ibias"
        }
    }
}

# ---- Parts ---------------------------------------------------------------------

# Parameter dict of every part, by cell name, with its primitive. The
# input pair stands in an n-tap ring on its source, the tail; the load
# pair and the second-stage device, drawn as two halves of a pair, in
# p-tap rings on VSS; the Miller capacitor has its bottom plate on OUT.
proc wlk::preamp_parts {params} {
    dict with params {}
    lassign $cap_grid rows cols
    set out [dict create]
    dict set out pair_in_preamp [list primitive pair cell pair_in_preamp kit $kit type pfet \
        w $in_w l $in_l nf $in_nf pattern abba_baab dummies 1 ring ntap ring_width 0.41 net S]
    dict set out pair_load_preamp [list primitive pair cell pair_load_preamp kit $kit type nfet \
        w $load_w l $load_l nf $load_nf pattern abba dummies 1 ring ptap ring_width 0.41 net VSS]
    dict set out pair_m6_preamp [list primitive pair cell pair_m6_preamp kit $kit type nfet \
        w $m6_w l $m6_l nf $m6_nf pattern abba dummies 1 ring ptap ring_width 0.41 net VSS]
    dict set out mirror_p_preamp [list primitive mirror cell mirror_p_preamp kit $kit type pfet \
        w $mirror_w l $mirror_l cas_w $mirror_w cas_l $mirror_cas_l ratio $mirror_units \
        dummies 1 ring ntap ring_width 0.41 net VDDA]
    dict set out caparray_preamp [list primitive caparray cell caparray_preamp kit $kit \
        w $cap_unit_w l $cap_unit_l grid [list $rows $cols] groups 1 counts [expr {$rows * $cols}] \
        shield on net VSS bottom OUT]
    return $out
}

# ---- Schematic -----------------------------------------------------------------

# One instance per part. M1 (gate INN) drains into the load's diode dm
# and M2 (gate INP) into the first-stage output n1, so that INP is the
# non-inverting input through the inverting second stage.
proc wlk::preamp_instances {params} {
    return [list \
        {XM mirror_p_preamp  {IBIAS tail OUT VDDA}} \
        {XI pair_in_preamp   {dm INN n1 INP tail}} \
        {XL pair_load_preamp {dm dm n1 dm VSS VSS}} \
        {XS pair_m6_preamp   {OUT n1 OUT n1 VSS VSS}} \
        {XC caparray_preamp  {n1 OUT VSS}}]
}

# ---- Primitive -----------------------------------------------------------------

# wlk::preamp PARAMS: writes every part, then the preamp's SPICE view
# from the same dict. The preamp is not drawn yet, so it has no .mag or
# LEF of its own.
proc wlk::preamp {params} {
    variable preamp_ports
    variable build_dir
    wlk::preamp_check $params
    set cell [dict get $params cell]
    dict for {name part} [wlk::preamp_parts $params] {
        wlk::build_cell [dict get $part primitive] [dict remove $part primitive]
    }
    set instances [lmap inst [wlk::preamp_instances $params] {
        lassign $inst name model nets
        list $name $nets $model {}
    }]
    set spice [wlk::spice_subckt wlk::preamp $cell $preamp_ports $instances $params]
    set dest [file join $build_dir spice]
    file mkdir $dest
    set tmp [file join $dest $cell.spice.[pid]]
    set fh [open $tmp w]
    puts -nonewline $fh $spice
    close $fh
    file rename -force $tmp [file join $dest $cell.spice]
    return [dict create cell $cell files [list [file join $dest $cell.spice]] bbox {schematic only} pins {}]
}
