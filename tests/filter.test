# ----------------------------------------------------------------------
# filter.test  The filter: its parts, refusals, written cell and view
# ----------------------------------------------------------------------

source [file join $root tests helpers.tcl]

# ---- Parameter files -------------------------------------------------------------------

# A params/ file as a dict, comments dropped and the primitive kept.
proc params_file {cell} {
    return [wlk::read_params [file join $::root params $cell.dict]]
}

proc filter_dict {args} {
    return [dict merge [dict remove [params_file gmc_lpf4] primitive] $args]
}

# ---- Parts ---------------------------------------------------------------------------------

test filter-parts-equal-params {every derived part equals its params/ file, key by key} -body {
    set out {}
    dict for {cell part} [wlk::filter_parts [filter_dict]] {
        set file [params_file $cell]
        if {[lsort [dict keys $part]] ne [lsort [dict keys $file]]} { lappend out "$cell keys" }
        dict for {k v} $part {
            if {[dict get $file $k] ne $v} { lappend out "$cell $k $v" }
        }
    }
    list [llength [dict keys [wlk::filter_parts [filter_dict]]]] $out
} -result {5 {}}

# ---- Refused parameter dicts ---------------------------------------------------------------

foreach {name key value} {
    nmos-three     nmos_units    {12 4 4}
    pmos-odd       pmos_units    {4 3 4}
    width-odd-half stage_nfet_w  4.005
    cap-off-grid   cap_unit_w    20.932
    ibias-text     ibias         ten
    kit-nokit      kit           nokit
    unknown-key    colour        blue
} {
    test filter-refuses-$name "refused: $key $value, no file of the filter or a part" -body {
        refused filter [filter_dict $key $value] $key [lindex $value 0]
    } -result ok
}

test filter-refuses-missing-key {a missing key is refused} -body {
    refused filter [dict remove [filter_dict] cap_units] cap_units {}
} -result ok

# ---- Written cell --------------------------------------------------------------------------

test filter-writes-cell-and-parts {the filter writes itself and its five parts} -body {
    set dir [fresh_build filter]
    set out [wlk::filter [filter_dict]]
    list [lsort [dict keys [dict get $out pins]]] \
         [lsort [lmap f [glob -directory [file join $dir mag] *.mag] { file rootname [file tail $f] }]]
} -result {{IBIAS IN OUT VDDA VSS} {caparray_filter gmc_lpf4 mirror_n_filter mirror_p_filter stage_fall_filter stage_rise_filter}}

# the parts are found on Magic's search path, never by a written folder
test filter-uses-without-folder {every use line names a cell and an instance only} -body {
    set dir [fresh_build filteruse]
    wlk::filter [filter_dict]
    lmap line [lsearch -all -inline -regexp [split [file_text [file join $dir mag gmc_lpf4.mag]] \n] {^use }] {
        llength $line
    }
} -result {3 3 3 3 3 3 3}

test filter-top-draws-no-well {the filter's top cell paints no well of its own} -body {
    set dir [fresh_build filterwell]
    wlk::filter [filter_dict]
    regexp -line {^<< (nwell|dnwell|pwell) >>} [file_text [file join $dir mag gmc_lpf4.mag]]
} -result 0

test filter-spice-view {one instance of each part, in row order, no m=} -body {
    set dir [fresh_build filterspice]
    wlk::filter [filter_dict]
    set lines [split [string trim [file_text [file join $dir spice gmc_lpf4.spice]]] \n]
    list [lsearch -inline -regexp $lines {^\.subckt}] [lsearch -all -inline -regexp $lines {^X}] \
         [lsearch -all -regexp $lines {(?i)\sm=}]
} -result {{.subckt gmc_lpf4 VDDA VSS IN OUT IBIAS} {{XA x1 x2 x3 OUT VSS caparray_filter} {XN IBIAS x2 OUT feed VSS mirror_n_filter} {XP feed x1 x3 VDDA mirror_p_filter} {XS1 IN x1 VDDA VSS s1 stage_rise_filter} {XS2 x1 x2 VDDA VSS s2 stage_fall_filter} {XS3 x2 x3 VDDA VSS s3 stage_rise_filter} {XS4 x3 OUT VDDA VSS s4 stage_fall_filter}} {}}

test filter-lef-obstructs-metal5 {the LEF obstructs metal5 from edge to edge} -body {
    set dir [fresh_build filterlef]
    set out [wlk::filter [filter_dict]]
    set lef [file_text [file join $dir lef gmc_lpf4.lef]]
    lassign [dict get $out bbox] - - w h
    regexp -- "LAYER met5 ;\\s+RECT 0.000 0.000 $w $h ;" $lef
} -result 1


# Right edge of every placed part of a written cell, by instance, in
# Magic's internal units.
proc placed_rights {path} {
    set out {}
    foreach {- inst x w} [regexp -all -inline -line \
            {^use \S+\s+(\S+)\n[^\n]*\ntransform 1 0 (-?\d+) 0 1 -?\d+\nbox 0 0 (\d+) \d+$} [file_text $path]] {
        dict set out $inst [expr {$x + $w}]
    }
    return $out
}

# Before the strap followed the wider row, a mirror row narrower than
# the stage row put the VDDA strap across the stages' VSS rail.
foreach {name args} {
    narrow-mirrors {mirror_l 4 mirror_cas_l 0.75 nmos_units {12 4 4 4} pmos_units {4 4 4}}
    wide-mirrors   {mirror_l 8 mirror_cas_l 1.5 nmos_units {12 4 4 16} pmos_units {16 4 4}}
} {
    test filter-strap-$name "the VDDA strap lies right of the stage row and the mirror row ($name)" -body {
        set dir [fresh_build filter$name]
        wlk::filter [filter_dict {*}$args]
        set path   [file join $dir mag gmc_lpf4.mag]
        set rights [dict remove [placed_rights $path] xa]
        regexp -line {^rlabel metal3 (-?\d+) \S+ \S+ \S+ \S+ VDDA$} [file_text $path] -> strap
        list [lsort [dict keys $rights]] [expr {$strap > [tcl::mathfunc::max {*}[dict values $rights]]}]
    } -result {{xn xp xs1 xs2 xs3 xs4} 1}
}

test filter-mirrors-from-array-edge {the mirror row starts at the array's left edge, the stage row right of it} -body {
    set dir [fresh_build filtermirrorx]
    wlk::filter [filter_dict]
    set text [file_text [file join $dir mag gmc_lpf4.mag]]
    foreach inst {xa xn xs1} {
        regexp -line "^use \\S+\\s+$inst\n\[^\n\]*\ntransform 1 0 (-?\\d+) " $text -> placed_x($inst)
    }
    list [expr {$placed_x(xn) == $placed_x(xa)}] [expr {$placed_x(xs1) > $placed_x(xa)}]
} -result {1 1}

# The ring sits the same distance outside the array on the left and
# outside the wider of the array and the VDDA strap on the right.
foreach {name args widest} {
    mirror-row     {}                                                                  strap
    array          {mirror_l 4 mirror_cas_l 0.75 nmos_units {12 4 4 4} pmos_units {4 4 4}} xa
} {
    test filter-width-$name "the filter is its widest row plus the ring on each side ($name widest)" -body {
        set dir [fresh_build filterwidth$name]
        set filter [wlk::filter [filter_dict {*}$args]]
        set path   [file join $dir mag gmc_lpf4.mag]
        regexp -line {^rlabel metal3 -?\d+ \S+ (-?\d+) \S+ \S+ VDDA$} [file_text $path] -> strap
        set array  [dict get [placed_rights $path] xa]
        set margin [expr {($wlk::filter_nm(ring_gap) + $wlk::filter_nm(ring_width)) / 5}]
        list [expr {$strap > $array ? "strap" : "xa"}] \
             [expr {round(200 * [lindex [dict get $filter bbox] 2]) - max($strap, $array) - $margin}]
    } -result [list $widest 0]
}
