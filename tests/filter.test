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

# Every part of a filter dict built, by cell name, as wlk::filter
# builds them.
proc built_parts {params} {
    set built {}
    dict for {name part} [wlk::filter_parts $params] {
        dict set built $name [wlk::build_cell [dict get $part primitive] [dict remove $part primitive]]
    }
    return $built
}

# Place of each subcell of a drawn filter, by instance, in internal units.
proc filter_places {draw} {
    set out {}
    foreach u [dict get $draw subcells] {
        lassign $u cell inst x y
        dict set out $inst [list $x $y]
    }
    return $out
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

# each mirror takes its own lengths, whichever is the longer
test filter-parts-mirror-lengths {the NMOS mirror takes mirror_l, the PMOS mirror pmos_mirror_l} -body {
    set out {}
    foreach {nl ncl pl pcl} {8 1.5 16 0.5 16 0.5 8 1.5} {
        set parts [wlk::filter_parts [filter_dict mirror_l $nl mirror_cas_l $ncl pmos_mirror_l $pl pmos_mirror_cas_l $pcl]]
        foreach cell {mirror_n_filter mirror_p_filter} {
            lappend out [dict get $parts $cell l] [dict get $parts $cell cas_l]
        }
    }
    set out
} -result {8 1.5 16 0.5 16 0.5 8 1.5}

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

# the PMOS mirror's lengths, one grid step past each bound of a gate
# length, and a cascode longer than its mirror device in either mirror
foreach {name pairs key value} {
    pmos-l-short      {pmos_mirror_l 0.495 pmos_mirror_cas_l 0.495}  pmos_mirror_l     0.495
    pmos-l-long       {pmos_mirror_l 20.005}                          pmos_mirror_l     20.005
    pmos-cas-l-short  {pmos_mirror_cas_l 0.495}                       pmos_mirror_cas_l 0.495
    pmos-cas-l-long   {pmos_mirror_l 20 pmos_mirror_cas_l 20.005}     pmos_mirror_cas_l 20.005
    pmos-cas-over-l   {pmos_mirror_l 12 pmos_mirror_cas_l 12.005}     pmos_mirror_cas_l 12.005
    nmos-cas-over-l   {mirror_l 8 mirror_cas_l 8.005}                 mirror_cas_l      8.005
} {
    test filter-refuses-$name "refused: $pairs, no file of the filter or a part" -body {
        refused filter [filter_dict {*}$pairs] $key $value
    } -result ok
}

test filter-takes-pmos-lengths {the PMOS mirror's lengths at each bound and a cascode as long as its device} -body {
    lmap pairs {
        {pmos_mirror_l 0.5 pmos_mirror_cas_l 0.5}
        {pmos_mirror_l 20 pmos_mirror_cas_l 20}
        {pmos_mirror_l 20 pmos_mirror_cas_l 0.5}
        {pmos_mirror_l 12 pmos_mirror_cas_l 12}
    } { catch {wlk::filter_check [filter_dict {*}$pairs]} }
} -result {0 0 0 0}

test filter-refuses-missing-pmos-length {a dict without the PMOS mirror's lengths is refused} -body {
    list [refused filter [dict remove [filter_dict] pmos_mirror_l] pmos_mirror_l {}] \
         [refused filter [dict remove [filter_dict] pmos_mirror_cas_l] pmos_mirror_cas_l {}]
} -result {ok ok}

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

# Mirrors that fit below the array stand side by side, so the ring
# around the array sets the width: the filter is the array plus the
# ring's gap and width on each side.
test filter-rows-within-array {narrow mirrors stand side by side, no wider than the array} -body {
    fresh_build filterwidth
    set narrow [filter_dict nmos_units {12 4 4 4} pmos_units {4 4 4} pmos_mirror_l 8 pmos_mirror_cas_l 1.5]
    set filter [wlk::filter $narrow]
    set built  [built_parts $narrow]
    set array  [dict get $built caparray_filter]
    set margin [expr {2 * ($wlk::filter_nm(ring_gap) + $wlk::filter_nm(ring_width)) / 1000.0}]
    set places [filter_places [wlk::filter_draw $narrow $built]]
    lassign [dict get $places xn] nx ny
    lassign [dict get $places xp] px py
    set nh [lindex [wlk::part_size [dict get $built mirror_n_filter]] 1]
    set ph [lindex [wlk::part_size [dict get $built mirror_p_filter]] 1]
    list [expr {round(1000 * ([lindex [dict get $filter bbox] 2] - [lindex [dict get $array bbox] 2] - $margin))}] \
         [expr {$ny + $nh == $py + $ph}] [expr {$px > $nx}]
} -result {0 1 1}

# The sizing's mirrors side by side are wider than the array, so the
# PMOS mirror stands above the NMOS mirror, the NMOS mirror's output
# straps lie right of the PMOS mirror, and the feed is named on metal2
# between the two.
test filter-mirrors-stacked {wide mirrors stack, the NMOS outputs clear of the PMOS mirror} -body {
    fresh_build filterstack
    set params [filter_dict]
    set built  [built_parts $params]
    set draw   [wlk::filter_draw $params $built]
    set places [filter_places $draw]
    lassign [dict get $places xn] nx ny
    lassign [dict get $places xp] px py
    lassign [wlk::part_size [dict get $built mirror_p_filter]] pw ph
    lassign [wlk::part_size [dict get $built mirror_n_filter]] nw nh
    set out_left [tcl::mathfunc::min {*}[lmap port {OUT1 OUT2 OUT3} {
        lindex [wlk::pin_box [dict get $built mirror_n_filter] $port $nx $ny] 0 }]]
    set feed [lsearch -inline -index 0 [dict get $draw names] feed]
    lassign $feed - layer - fy1 - fy2
    list [expr {$ny + $nh < $py}] [expr {$out_left >= $px + $pw + [wlk::filter_iu part_gap]}] \
         $layer [expr {$fy1 > $ny + $nh && $fy2 < $py}]
} -result {1 1 metal2 1}

test filter-feed-track {the feed takes a channel track only when the mirrors stand side by side} -body {
    fresh_build filterfeed
    set narrow [filter_dict nmos_units {12 4 4 4} pmos_units {4 4 4} pmos_mirror_l 8 pmos_mirror_cas_l 1.5]
    lmap params [list $narrow [filter_dict]] {
        lindex [lsearch -inline -index 0 [dict get [wlk::filter_draw $params [built_parts $params]] names] feed] 1
    }
} -result {metal4 metal2}
