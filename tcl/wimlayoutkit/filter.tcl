# ----------------------------------------------------------------------
# filter.tcl  Fourth-order 2gm-C filter assembled from its parts
# ----------------------------------------------------------------------
# The capacitor array stands on top. Below it the four stages stand in
# one row (rise, fall, rise, fall), then a channel of metal4 tracks, one
# per net, then the NMOS and PMOS mirrors side by side, or the PMOS
# mirror above the NMOS mirror where the two side by side would be wider
# than the array. One p-tap ring on VSS encloses the block.
#
# Stage pins drop on metal2 and mirror outputs rise on metal3 into the
# channel; each group's metal4 pin drops straight onto its own track.
# The track of the rightmost group lies highest, so that no group's
# drop crosses another group's track, and IN and FEED lie below them
# all. Stacked mirrors join FEED on metal2 in the gap between them. The supplies run on the stages' metal3 rails: VSS along the
# bottom of the stage row to the ring, VDDA along the top to a metal3
# strap down the right side, which also feeds the PMOS mirror's ring.

namespace eval wlk {
    # placement and wiring, in nm
    variable filter_nm
    array set filter_nm {
        part_gap     5000
        array_gap    3000
        channel_gap  1000
        track_w      600
        track_sp     500
        ring_gap     3000
        ring_width   410
        wire_w       500
        strap_w      1000
        tie_w        1000
        tie_pitch    40000
        pin_len      1000
        left_gap     2000
    }

    # the stage row, left to right: instance, form, input net, X net
    variable filter_stages {
        xs1 rise IN x1
        xs2 fall x1 x2
        xs3 rise x2 x3
        xs4 fall x3 OUT
    }

    # metal4 channel tracks, top to bottom
    variable filter_tracks {OUT x3 x2 x1 IN feed}

    # capacitor array columns
    variable filter_cap_cols 8
}

interp alias {} wlk::filter_iu {} wlk::table_iu filter_nm

# ---- Parameters ----------------------------------------------------------------

proc wlk::filter_spec {} {
    set w [wlk::size_range w]
    set l [wlk::size_range l]
    return [list \
        {cell              cell} \
        {kit               kit} \
        {f3db_target       number {1 1e4}} \
        {ibias             number {1e-10 1e-6}} \
        {stage_current     number {1e-11 1e-6}} \
        {ratio             counts {1 64}} \
        {nmos_units        counts {2 64}} \
        {pmos_units        counts {2 64}} \
        [list mirror_w          length $w] \
        [list mirror_l          length $l] \
        [list mirror_cas_l      length $l] \
        [list pmos_mirror_l     length $l] \
        [list pmos_mirror_cas_l length $l] \
        [list stage_nfet_w      length $w] \
        [list stage_nfet_l      length $l] \
        [list stage_pfet_w      length $w] \
        [list stage_pfet_l      length $l] \
        {cap_unit_w        length {1 100}} \
        {cap_unit_l        length {1 100}} \
        {cap_units         count  {1 256}} \
        {load              number {0 1e-9}} \
        {sigma_fall        number {0 1}} \
        {sigma_rise        number {0 1}}]
}

# Every part's dict is checked too, so that a dict that any part
# refuses writes no file; the error names the filter's key.
proc wlk::filter_check {params} {
    set who wlk::filter
    wlk::check_params $who [wlk::filter_spec] $params
    set nmos [dict get $params nmos_units]
    set pmos [dict get $params pmos_units]
    if {[llength $nmos] != 4} {
        wlk::bad $who nmos_units $nmos "is not four counts: IBIAS in, two fall stages and the PMOS feed out"
    }
    if {[llength $pmos] != 3} {
        wlk::bad $who pmos_units $pmos "is not three counts: the feed in and two rise stages out"
    }
    foreach {l cas_l} {mirror_l mirror_cas_l pmos_mirror_l pmos_mirror_cas_l} {
        if {[dict get $params $cas_l] > [dict get $params $l]} {
            wlk::bad $who $cas_l [dict get $params $cas_l] "is longer than $l [dict get $params $l]"
        }
    }
    foreach w {stage_nfet_w stage_pfet_w} {
        if {![wlk::on_grid [expr {[dict get $params $w] / 2.0}]]} {
            wlk::bad $who $w [dict get $params $w] "does not halve onto the grid for two fingers"
        }
    }
    set keys {
        mirror_n_filter {nmos_units mirror_w mirror_l mirror_cas_l}
        mirror_p_filter {pmos_units mirror_w pmos_mirror_l pmos_mirror_cas_l}
        caparray_filter {cap_unit_w cap_unit_l cap_units}
        stage_rise_filter {stage_nfet_w stage_nfet_l stage_pfet_w stage_pfet_l}
        stage_fall_filter {stage_nfet_w stage_nfet_l stage_pfet_w stage_pfet_l}
    }
    wlk::check_parts $who $params [wlk::filter_parts $params] $keys
}

# ---- Parts ---------------------------------------------------------------------

# Parameter dict of every part, by cell name, with its primitive; the
# sizing writes these as params/*_filter.dict.
proc wlk::filter_parts {params} {
    variable filter_cap_cols
    dict with params {}
    set nmos   [list w $mirror_w l $mirror_l cas_w $mirror_w cas_l $mirror_cas_l]
    set pmos   [list w $mirror_w l $pmos_mirror_l cas_w $mirror_w cas_l $pmos_mirror_cas_l]
    set stage  [list w_n [wlk::um_text [expr {$stage_nfet_w / 2.0}]] l_n $stage_nfet_l \
                     w_p [wlk::um_text [expr {$stage_pfet_w / 2.0}]] l_p $stage_pfet_l \
                     nf 2 dummies 1 ring_width 0.41]
    set groups 4
    set rows [expr {$groups * $cap_units / $filter_cap_cols}]
    set out [dict create]
    dict set out caparray_filter [list primitive caparray cell caparray_filter kit $kit \
        w $cap_unit_w l $cap_unit_l grid [list $rows $filter_cap_cols] groups $groups \
        counts [lrepeat $groups $cap_units] shield on net VSS]
    dict set out mirror_n_filter [list primitive mirror cell mirror_n_filter kit $kit type nfet \
        {*}$nmos ratio $nmos_units dummies 1 ring ptap ring_width 0.41 net VSS]
    dict set out mirror_p_filter [list primitive mirror cell mirror_p_filter kit $kit type pfet \
        {*}$pmos ratio $pmos_units dummies 1 ring ntap ring_width 0.41 net VDDA]
    foreach form {rise fall} {
        dict set out stage_${form}_filter [list primitive stage cell stage_${form}_filter kit $kit \
            form $form {*}$stage]
    }
    return $out
}

# ---- Drawing -------------------------------------------------------------------

# Draws the filter around its built parts (the dicts that the parts'
# procs returned, by cell name).
proc wlk::filter_draw {params built} {
    variable filter_stages
    variable filter_tracks
    set shapes   {}
    set labels   {}
    set names    {}
    set subcells {}
    set gap      [wlk::filter_iu part_gap]
    set tw       [wlk::filter_iu track_w]
    set ww       [wlk::filter_iu wire_w]

    # ---- Array, its top-plate pins at its bottom left
    set array [dict get $built caparray_filter]
    lassign [wlk::part_size $array] aw ah
    lappend subcells [list caparray_filter xa 0 0]
    set pin_right 0
    foreach g {1 2 3 4} {
        set pin_right [expr {max($pin_right, [lindex [wlk::pin_box $array T$g 0 0] 2])}]
    }

    # ---- Stage row
    set x0     [expr {$pin_right + [wlk::filter_iu left_gap]}]
    set height 0
    foreach {inst form in x} $filter_stages {
        set height [expr {max($height, [lindex [wlk::part_size [dict get $built stage_${form}_filter]] 1])}]
    }
    set ys [expr {-[wlk::filter_iu array_gap] - $height}]
    set x  $x0
    set stage_at {}
    foreach {inst form in xnet} $filter_stages {
        set part [dict get $built stage_${form}_filter]
        lappend subcells [list stage_${form}_filter $inst $x $ys]
        dict set stage_at $inst [list $part $x $ys]
        set x [expr {$x + [lindex [wlk::part_size $part] 0] + $gap}]
    }
    set stage_right [expr {$x - $gap}]

    # ---- Mirrors side by side, or stacked where that would be wider
    # than the array; stacked, the feed runs between them and takes no
    # track
    set mn [dict get $built mirror_n_filter]
    set mp [dict get $built mirror_p_filter]
    lassign [wlk::part_size $mn] mnw mnh
    lassign [wlk::part_size $mp] mpw mph
    set strap_w [wlk::filter_iu strap_w]
    set stacked [expr {$x0 + $mnw + $gap + $mpw + [wlk::filter_iu channel_gap] + $strap_w > $aw}]
    set tracks  $filter_tracks
    if {$stacked} { set tracks [lsearch -all -inline -not -exact $filter_tracks feed] }

    # ---- Channel tracks
    set pitch [expr {$tw + [wlk::filter_iu track_sp]}]
    set ytop  [expr {$ys - [wlk::filter_iu channel_gap]}]
    set track_y {}
    foreach net $tracks k [lsearch -all $tracks *] {
        dict set track_y $net [expr {$ytop - $k * $pitch - $tw / 2}]
    }
    set ybot [expr {$ytop - [llength $tracks] * $pitch + [wlk::filter_iu track_sp]}]

    # ---- Mirror row, tops level. Stacked, the PMOS mirror stands on top
    # and the NMOS mirror moves right until its output straps clear the
    # PMOS mirror, so that they rise to the channel beside it.
    set ym [expr {$ybot - [wlk::filter_iu channel_gap]}]
    if {$stacked} {
        set out_left $mnw
        foreach port [lsearch -all -inline [dict keys [dict get $mn pins]] OUT*] {
            set out_left [expr {min($out_left, [lindex [wlk::pin_box $mn $port 0 0] 0])}]
        }
        set mp_at [list $x0 [expr {$ym - $mph}]]
        set mn_at [list [expr {max($x0, $x0 + $mpw + $gap - $out_left)}] [expr {$ym - $mph - $gap - $mnh}]]
    } else {
        set mn_at [list $x0 [expr {$ym - $mnh}]]
        set mp_at [list [expr {$x0 + $mnw + $gap}] [expr {$ym - $mph}]]
    }
    lappend subcells [list mirror_n_filter xn {*}$mn_at] [list mirror_p_filter xp {*}$mp_at]
    set mirror_right  [expr {max([lindex $mn_at 0] + $mnw, [lindex $mp_at 0] + $mpw)}]
    set mirror_bottom [expr {min([lindex $mn_at 1], [lindex $mp_at 1])}]
    set strap_x [expr {$mirror_right + [wlk::filter_iu channel_gap]}]

    # ---- Connections on the channel: {net x layer}, layer being the one
    # that arrives (metal2 from a stage, metal3 from a mirror, metal4 from
    # the array)
    set reach {}
    foreach {inst form in xnet} $filter_stages {
        lassign [dict get $stage_at $inst] part sx sy
        foreach {port net} [list IN $in X $xnet] {
            lassign [wlk::pin_box $part $port $sx $sy] px1 py1 px2 py2
            set yc [dict get $track_y $net]
            lappend shapes [wlk::shape metal2 $px1 [expr {$yc - $tw / 2}] $px2 $py2]
            lappend shapes {*}[wlk::stack_up [expr {($px1 + $px2) / 2}] $yc]
            lappend reach [list $net $px1 $px2]
        }
    }
    set n_outs {OUT1 x2 OUT2 OUT OUT3 feed}
    if {$stacked} { set n_outs {OUT1 x2 OUT2 OUT} }
    foreach {part at outs} [list $mn $mn_at $n_outs $mp $mp_at {OUT1 x1 OUT2 x3}] {
        lassign $at mx my
        foreach {port net} $outs {
            lassign [wlk::pin_box $part $port $mx $my] px1 py1 px2 py2
            set yc [dict get $track_y $net]
            set xc [expr {($px1 + $px2) / 2}]
            lappend shapes [wlk::shape metal3 $px1 $py1 $px2 [expr {$yc + $tw / 2}]]
            lappend shapes {*}[wlk::via via3 $xc $yc]
            lappend reach [list $net $px1 $px2]
        }
    }

    # The PMOS mirror's input strap rises on metal2 to the feed track,
    # or, stacked, drops to a metal2 wire between the mirrors that runs
    # to the NMOS mirror's third output. The short wire keeps the feed's
    # capacitance to VSS and OUT low, so that the feed follows VDDA.
    lassign [wlk::pin_box $mp IN {*}$mp_at] px1 py1 px2 py2
    if {$stacked} {
        set yf [expr {[lindex $mp_at 1] - $gap / 2}]
        lassign [wlk::pin_box $mn OUT3 {*}$mn_at] ox1 oy1 ox2 oy2
        set xo [expr {($ox1 + $ox2) / 2}]
        lappend shapes [wlk::shape metal3 $ox1 $oy1 $ox2 [expr {$yf + ($ox2 - $ox1) / 2}]]
        lappend shapes {*}[wlk::via via2 $xo $yf]
        lappend shapes [wlk::shape metal2 $px1 [expr {$yf - $ww / 2}] $px2 $py2]
        lappend shapes [wlk::shape metal2 $px1 [expr {$yf - $ww / 2}] $xo [expr {$yf + $ww / 2}]]
        lappend names  [list feed metal2 $px1 [expr {$yf - $ww / 2}] [expr {$px1 + [wlk::filter_iu pin_len]}] \
                            [expr {$yf + $ww / 2}]]
    } else {
        set yc [dict get $track_y feed]
        lappend shapes [wlk::shape metal2 $px1 $py1 $px2 [expr {$yc + $tw / 2}]]
        lappend shapes {*}[wlk::stack_up [expr {($px1 + $px2) / 2}] $yc]
        lappend reach [list feed $px1 $px2]
    }

    # each group's pin drops onto its track
    foreach g {1 2 3 4} net {x1 x2 x3 OUT} {
        lassign [wlk::pin_box $array T$g 0 0] px1 py1 px2 py2
        lappend shapes [wlk::shape metal4 $px1 [expr {[dict get $track_y $net] - $tw / 2}] $px2 $py2]
        lappend reach [list $net $px1 $px2]
    }

    # ---- Outer ring around everything, then the wires that reach it
    set inner [wlk::box_union [list \
        [list 0 0 $aw $ah] \
        [list $x0 $ys $stage_right [expr {$ys + $height}]] \
        [list $x0 $mirror_bottom [expr {$strap_x + $strap_w}] $ytop]]]
    set hole [wlk::grow $inner [wlk::filter_iu ring_gap]]
    set rd   [wlk::ring_draw ptap $hole [wlk::filter_iu ring_width] VSS]
    lappend shapes {*}[dict get $rd shapes]

    # metal5 on VSS over the whole hole, joined to the array's shield,
    # so that no wire routed above the block couples into it
    lappend shapes [list metal5 {*}$hole]
    lassign [dict get $rd outer] ox1 oy1 ox2 oy2
    lassign [lindex [dict get $rd m1] 1] m1_hole m1_w
    lassign $m1_hole lx1 ly1 lx2 ly2
    set line_left   [expr {$lx1 - $m1_w / 2}]
    set line_right  [expr {$lx2 + $m1_w / 2}]
    set line_bottom [expr {$ly1 - $m1_w / 2}]
    set line_top    [expr {$ly2 + $m1_w / 2}]
    set pin_len [wlk::filter_iu pin_len]

    # ---- Tracks, IN out to the left edge
    foreach net $tracks {
        set xs {}
        foreach r $reach {
            lassign $r n rx1 rx2
            if {$n eq $net} { lappend xs $rx1 $rx2 }
        }
        set yc [dict get $track_y $net]
        set x1 [expr {$net eq "IN" ? $ox1 : [tcl::mathfunc::min {*}$xs]}]
        set x2 [tcl::mathfunc::max {*}$xs]
        lappend shapes [wlk::shape metal4 $x1 [expr {$yc - $tw / 2}] $x2 [expr {$yc + $tw / 2}]]
        set box [list $x1 [expr {$yc - $tw / 2}] [expr {$x1 + $pin_len}] [expr {$yc + $tw / 2}]]
        if {$net eq "IN"} {
            lappend labels [list IN metal4 {*}$box]
        } elseif {$net ne "OUT"} {
            lappend names [list $net metal4 {*}$box]
        }
    }

    # ---- OUT on metal3 from its group's drop to the left edge
    lassign [wlk::pin_box $array T4 0 0] px1 py1 px2 py2
    set yo [expr {-[wlk::filter_iu array_gap] / 2}]
    lappend shapes [wlk::shape metal3 $ox1 [expr {$yo - $ww / 2}] [expr {($px1 + $px2) / 2}] [expr {$yo + $ww / 2}]]
    lappend shapes {*}[wlk::via via3 [expr {($px1 + $px2) / 2}] $yo]
    lappend labels [list OUT metal3 $ox1 [expr {$yo - $ww / 2}] [expr {$ox1 + $pin_len}] [expr {$yo + $ww / 2}]]

    # ---- IBIAS on metal3 from the NMOS mirror's input to the left edge
    lassign [wlk::pin_box $mn IN {*}$mn_at] px1 py1 px2 py2
    set xc [expr {($px1 + $px2) / 2}]
    set yc [expr {($py1 + $py2) / 2}]
    lappend shapes {*}[wlk::via via2 $xc $yc]
    lappend shapes [wlk::shape metal3 $ox1 [expr {$yc - $ww / 2}] $xc [expr {$yc + $ww / 2}]]
    lappend labels [list IBIAS metal3 $ox1 [expr {$yc - $ww / 2}] [expr {$ox1 + $pin_len}] [expr {$yc + $ww / 2}]]

    # ---- Stage rails: bridged across the gaps, VSS to the ring at the
    # left, VDDA to the strap at the right
    set first [lindex $filter_stages 0]
    lassign [dict get $stage_at $first] part sx sy
    lassign [wlk::pin_box $part VSS $sx $sy] - vy1 - vy2
    lassign [wlk::pin_box $part VDDA $sx $sy] - dy1 - dy2
    lappend shapes [wlk::shape metal3 [expr {$line_left - $m1_w / 2}] $vy1 $x0 $vy2]
    lappend shapes {*}[wlk::stack_down $line_left [expr {($vy1 + $vy2) / 2}]]
    lappend shapes [wlk::shape metal3 $stage_right $dy1 [expr {$strap_x + $strap_w}] $dy2]
    set prev {}
    foreach {inst form in xnet} $filter_stages {
        lassign [dict get $stage_at $inst] part sx sy
        if {$prev ne {}} {
            lappend shapes [wlk::shape metal3 $prev $vy1 $sx $vy2]
            lappend shapes [wlk::shape metal3 $prev $dy1 $sx $dy2]
        }
        set prev [expr {$sx + [lindex [wlk::part_size $part] 0]}]
    }

    # ---- VDDA strap down the right side to the bottom edge, with the
    # PMOS mirror's ring joined on metal1
    lappend shapes [wlk::shape metal3 $strap_x $oy1 [expr {$strap_x + $strap_w}] $dy2]
    lappend labels [list VDDA metal3 $strap_x $oy1 [expr {$strap_x + $strap_w}] [expr {$oy1 + $pin_len}]]
    lassign [wlk::pin_box $mp VDDA {*}$mp_at] rx1 ry1 rx2 ry2
    set sxc [expr {$strap_x + $strap_w / 2}]
    lappend shapes [wlk::shape metal1 $rx2 $ry1 [expr {$sxc + $strap_w / 2}] $ry2]
    lappend shapes {*}[wlk::stack_down $sxc [expr {($ry1 + $ry2) / 2}]]

    # ---- NMOS mirror's ring joined to the outer ring on metal1
    lassign [wlk::pin_box $mn VSS {*}$mn_at] rx1 ry1 rx2 ry2
    set bar [wlk::filter_iu tie_w]
    foreach f {0.1 0.5 0.9} {
        set bx [expr {$rx1 + round($f * ($rx2 - $rx1 - $bar))}]
        lappend shapes [wlk::shape metal1 $bx [expr {$line_bottom - $m1_w / 2}] [expr {$bx + $bar}] $ry2]
    }

    # ---- VSS pin on the bottom side of the ring
    set vx [expr {$x0 + [wlk::filter_iu part_gap]}]
    lappend shapes [wlk::shape metal3 $vx $oy1 [expr {$vx + $strap_w}] \
                        [expr {max($line_bottom + $m1_w / 2, $oy1 + $pin_len)}]]
    lappend shapes {*}[wlk::stack_down [expr {$vx + $strap_w / 2}] $line_bottom]
    lappend labels [list VSS metal3 $vx $oy1 [expr {$vx + $strap_w}] [expr {$oy1 + $pin_len}]]

    # ---- Array's bottom plate tied to the ring above and at the right
    set margin [wlk::cap_iu margin]
    lassign [wlk::pin_box $array VSS 0 0] ux1 uy1 ux2 uy2
    set plate [wlk::grow [list $ux1 $uy1 $ux2 $uy2] $margin]
    lappend shapes {*}[wlk::plate_ties $plate [wlk::filter_iu tie_w] [wlk::filter_iu tie_pitch] \
                           $line_top $line_right $m1_w]

    # ---- Names of the stages' sources, on metal1 over their S pins
    foreach {inst form in xnet} $filter_stages {
        lassign [dict get $stage_at $inst] part sx sy
        set box [wlk::pin_box $part S $sx $sy]
        lappend shapes [list metal1 {*}$box]
        lappend names [list s[string index $inst end] metal1 {*}$box]
    }

    return [dict create shapes $shapes labels $labels names $names subcells $subcells \
                        ports {VDDA VSS IN OUT IBIAS} obstruct 1]
}

# ---- Schematic -----------------------------------------------------------------

# One instance per part, the stages in their row order.
proc wlk::filter_instances {params} {
    variable filter_stages
    set out [list \
        {XA {x1 x2 x3 OUT VSS}        caparray_filter {}} \
        {XN {IBIAS x2 OUT feed VSS}   mirror_n_filter {}} \
        {XP {feed x1 x3 VDDA}         mirror_p_filter {}}]
    foreach {inst form in xnet} $filter_stages {
        set s s[string index $inst end]
        lappend out [list [string toupper $inst] [list $in $xnet VDDA VSS $s] stage_${form}_filter {}]
    }
    return $out
}

# ---- Primitive -----------------------------------------------------------------

# wlk::filter PARAMS: writes every part, then the filter cell around
# them, and returns the filter's bounding box and pins in um.
proc wlk::filter {params} {
    wlk::filter_check $params
    set cell [dict get $params cell]
    wlk::forget_cell $cell
    set built {}
    dict for {name part} [wlk::filter_parts $params] {
        dict set built $name [wlk::build_cell [dict get $part primitive] [dict remove $part primitive]]
    }
    set draw  [wlk::filter_draw $params $built]
    set spice [wlk::spice_subckt wlk::filter $cell [dict get $draw ports] \
                   [wlk::filter_instances $params] $params]
    return [wlk::finish_cell $cell wlk::filter $draw $spice]
}
