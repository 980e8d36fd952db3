# ----------------------------------------------------------------------
# preamp.tcl  Two-stage Miller preamp from the library's primitives
# ----------------------------------------------------------------------

namespace eval wlk {
    variable preamp_ports {VDDA VSS INP INN OUT IBIAS}

    # placement and wiring, in nm
    variable preamp_nm
    array set preamp_nm {
        part_gap    5000
        channel_a   5000
        channel_b   6000
        track_w     500
        input_pitch 1000
        ring_gap    3000
        ring_width  410
        bar_w       1000
        strap_w     1000
        tie_w       1000
        tie_pitch   40000
        pin_len     1000
    }
}

interp alias {} wlk::preamp_iu {} wlk::table_iu preamp_nm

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

# ---- Drawing -------------------------------------------------------------------

# Box of a placed part's pin, and the metal1 lines of its ring (the
# bottom line is the ring's label; the ring is centred in the part).
proc wlk::preamp_pin {built at cell net} {
    return [wlk::pin_box [dict get $built $cell] $net {*}[dict get $at $cell]]
}

proc wlk::preamp_ring_lines {built at cell net} {
    lassign [wlk::preamp_pin $built $at $cell $net] x1 y1 x2 y2
    lassign [dict get $at $cell] px py
    lassign [wlk::part_size [dict get $built $cell]] w h
    set top [expr {2 * $py + $h}]
    return [dict create bottom [list $x1 $y1 $x2 $y2] \
                        top    [list $x1 [expr {$top - $y2}] $x2 [expr {$top - $y1}]] \
                        left   [list [expr {$x1 - ($y2 - $y1)}] $y1 $x1 [expr {$top - $y1}]] \
                        right  [list $x2 $y1 [expr {$x2 + ($y2 - $y1)}] [expr {$top - $y1}]]]
}

# Refuses a placement in which a riser of one net would cross another
# net's shape on its own layer.
proc wlk::preamp_clear {what a b} {
    if {$a >= $b} {
        error "wlk::preamp: $what ([wlk::to_um $a] um against [wlk::to_um $b] um); the parts do not fit the floor plan"
    }
}

# Draws the preamp around its built parts (the dicts that the parts'
# procs returned, by cell name). The mirror stands at the bottom, the
# load and M6 in a row above it, and the input pair and the Miller
# capacitor on top, the pair at the left beside the inputs and the
# capacitor at the right beside OUT. The tail runs on metal4 in the
# channel over the mirror; n1 on metal4, and dm and OUT on metal3, in
# the channel under the pair.
proc wlk::preamp_draw {params built} {
    set shapes   {}
    set labels   {}
    set names    {}
    set subcells {}
    set gap  [wlk::preamp_iu part_gap]
    set tw   [wlk::preamp_iu track_w]
    set half [expr {$tw / 2}]
    set m3sp [wlk::rule m3_sp]

    # ---- Placement
    foreach cell {mirror_p_preamp pair_load_preamp pair_m6_preamp pair_in_preamp caparray_preamp} {
        lassign [wlk::part_size [dict get $built $cell]] w h
        set size($cell) [list $w $h]
    }
    lassign $size(mirror_p_preamp)  mw mh
    lassign $size(pair_load_preamp) lw lh
    lassign $size(pair_m6_preamp)   sw sh
    lassign $size(pair_in_preamp)   pw ph
    lassign $size(caparray_preamp)  cw ch
    set y1 [expr {$mh + [wlk::preamp_iu channel_a]}]
    set row_top [expr {$y1 + max($lh, $sh)}]
    set y2 [expr {$row_top + [wlk::preamp_iu channel_b]}]
    set at [dict create \
        mirror_p_preamp  [list 0 0] \
        pair_load_preamp [list 0 $y1] \
        pair_m6_preamp   [list [expr {$lw + $gap}] $y1] \
        pair_in_preamp   [list 0 $y2] \
        caparray_preamp  [list [expr {$pw + $gap}] $y2]]
    foreach {cell inst} {mirror_p_preamp xm pair_load_preamp xl pair_m6_preamp xs
                         pair_in_preamp xi caparray_preamp xc} {
        lappend subcells [list $cell $inst {*}[dict get $at $cell]]
    }
    set y_tail [expr {$mh + [wlk::preamp_iu channel_a] / 2}]
    set y_lo   [expr {$row_top + [wlk::preamp_iu channel_b] / 3}]
    set y_hi   [expr {$row_top + 2 * [wlk::preamp_iu channel_b] / 3}]

    # ---- Outer ring
    set inner [list 0 0 [expr {max($mw, $pw + $gap + $cw)}] [expr {$y2 + max($ph, $ch)}]]
    set hole  [wlk::grow $inner [wlk::preamp_iu ring_gap]]
    set rd    [wlk::ring_draw ptap $hole [wlk::preamp_iu ring_width] VSS]
    lappend shapes {*}[dict get $rd shapes]
    lassign [dict get $rd outer] ox1 oy1 ox2 oy2
    lassign [lindex [dict get $rd m1] 1] m1_hole m1_w
    lassign $m1_hole lx1 ly1 lx2 ly2
    set line_left   [expr {$lx1 - $m1_w / 2}]
    set line_right  [expr {$lx2 + $m1_w / 2}]
    set line_bottom [expr {$ly1 - $m1_w / 2}]
    set line_top    [expr {$ly2 + $m1_w / 2}]
    set pin_len [wlk::preamp_iu pin_len]

    # ---- Tail: the mirror's first output up to its metal4 track, which
    # runs left and rises to the pair's ring
    set out1 [wlk::preamp_pin $built $at mirror_p_preamp OUT1]
    set out2 [wlk::preamp_pin $built $at mirror_p_preamp OUT2]
    set ring [wlk::preamp_pin $built $at pair_in_preamp S]
    lassign $out1 ax1 ay1 ax2 ay2
    lassign [wlk::centre $out1] xo -
    lassign [wlk::centre $ring] xt yt
    lappend shapes [wlk::shape metal3 $ax1 $ay1 $ax2 [expr {$y_tail + $half}]]
    lappend shapes {*}[wlk::via via3 $xo $y_tail]
    lappend shapes [wlk::shape metal4 [expr {$xt - $half}] [expr {$y_tail - $half}] \
                                      [expr {$xo + $half}] [expr {$y_tail + $half}]]
    lappend shapes [wlk::shape metal4 [expr {$xt - $half}] [expr {$y_tail - $half}] \
                                      [expr {$xt + $half}] $yt]
    lappend shapes {*}[wlk::stack_m4 $xt $yt]
    lappend names [list tail metal4 [expr {$xt + $half}] [expr {$y_tail - $half}] \
                                    [expr {$xt + $half + $pin_len}] [expr {$y_tail + $half}]]

    # ---- n1: the pair's and the load's drains, M6's gates and the
    # capacitor's top plate on one metal4 track
    set pdb [wlk::preamp_pin $built $at pair_in_preamp DB]
    set ldb [wlk::preamp_pin $built $at pair_load_preamp DB]
    set lda [wlk::preamp_pin $built $at pair_load_preamp DA]
    set sg  [wlk::box_union [list [wlk::preamp_pin $built $at pair_m6_preamp GA] \
                                  [wlk::preamp_pin $built $at pair_m6_preamp GB]]]
    set t1  [wlk::preamp_pin $built $at caparray_preamp T1]
    set xs  {}
    lassign $pdb bx1 by1 bx2 by2
    lassign [wlk::centre $pdb] xc -
    lappend shapes [wlk::shape metal3 $bx1 [expr {$y_hi - $half}] $bx2 $by1]
    lappend shapes {*}[wlk::via via3 $xc $y_hi]
    lappend xs $xc
    lassign $ldb bx1 by1 bx2 by2
    lassign [wlk::centre $ldb] xc -
    wlk::preamp_clear "the load's dm strap reaches its n1 riser" [lindex $lda 2] [expr {$bx1 - $m3sp}]
    lappend shapes [wlk::shape metal3 $bx1 $by1 $bx2 [expr {$y_hi + $half}]]
    lappend shapes {*}[wlk::via via3 $xc $y_hi]
    lappend xs $xc
    lassign [wlk::centre $sg] xg yg
    lappend shapes [list metal2 {*}$sg]
    lappend shapes {*}[wlk::strap_via2 $xg $yg]
    lappend shapes [wlk::shape metal3 [expr {$xg - $half}] $yg [expr {$xg + $half}] $y_hi]
    lappend shapes {*}[wlk::via via3 $xg $y_hi]
    lappend xs $xg
    lassign $t1 tx1 ty1 tx2 ty2
    lappend shapes [wlk::shape metal4 $tx1 [expr {$y_hi - $half}] $tx2 $ty1]
    lappend xs $tx1 $tx2
    set n1_x1 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
    set n1_x2 [expr {[tcl::mathfunc::max {*}$xs] + $half}]
    lappend shapes [wlk::shape metal4 $n1_x1 [expr {$y_hi - $half}] $n1_x2 [expr {$y_hi + $half}]]
    lappend names [list n1 metal4 $n1_x1 [expr {$y_hi - $half}] [expr {$n1_x1 + $pin_len}] [expr {$y_hi + $half}]]

    # ---- dm: the pair's drain, the load's diode drain and its gates on
    # one metal3 track, which ends at the load's drain strap
    set pda [wlk::preamp_pin $built $at pair_in_preamp DA]
    set lg  [wlk::box_union [list [wlk::preamp_pin $built $at pair_load_preamp GA] \
                                  [wlk::preamp_pin $built $at pair_load_preamp GB]]]
    lassign $pda bx1 by1 bx2 by2
    lappend shapes [wlk::shape metal3 $bx1 [expr {$y_lo - $half}] $bx2 $by1]
    lassign $lda bx1 by1 bx2 by2
    lappend shapes [wlk::shape metal3 $bx1 $by1 $bx2 [expr {$y_lo + $half}]]
    set dm_x2 $bx2
    lassign [wlk::centre $lg] xg yg
    lappend shapes [list metal2 {*}$lg]
    lappend shapes {*}[wlk::strap_via2 $xg $yg]
    lappend shapes [wlk::shape metal3 [expr {$xg - $half}] $yg [expr {$xg + $half}] $y_lo]
    set dm_x1 [expr {$xg - $half}]
    lappend shapes [wlk::shape metal3 $dm_x1 [expr {$y_lo - $half}] $dm_x2 [expr {$y_lo + $half}]]
    lappend names [list dm metal3 $dm_x1 [expr {$y_lo - $half}] [expr {$dm_x1 + $pin_len}] [expr {$y_lo + $half}]]

    # ---- OUT: M6's drains, the mirror's second output and the
    # capacitor's bottom plate on one metal3 track to the right edge
    set sd   [wlk::box_union [list [wlk::preamp_pin $built $at pair_m6_preamp DA] \
                                   [wlk::preamp_pin $built $at pair_m6_preamp DB]]]
    set bot  [wlk::preamp_pin $built $at caparray_preamp OUT]
    wlk::preamp_clear "n1 rises beside OUT on the lower channel" [expr {$n1_x2 + $m3sp}] \
        [tcl::mathfunc::min [lindex $sd 0] [lindex $bot 0]]
    wlk::preamp_clear "the dm track meets OUT" [expr {$dm_x2 + $m3sp}] [lindex $bot 0]
    lassign $sd bx1 by1 bx2 by2
    lappend shapes [wlk::shape metal3 $bx1 $by1 $bx2 [expr {$y_lo + $half}]]
    lassign $out2 bx1 by1 bx2 by2
    wlk::preamp_clear "the mirror's outputs stand under M6" [expr {[lindex [dict get $at pair_m6_preamp] 0] + $sw}] $bx1
    lappend shapes [wlk::shape metal3 $bx1 $by1 $bx2 [expr {$y_lo + $half}]]
    lassign $bot bx1 by1 bx2 by2
    lappend shapes [wlk::shape metal3 $bx1 [expr {$y_lo - $half}] $bx2 $by1]
    lappend shapes [wlk::shape metal3 $bx1 [expr {$y_lo - $half}] $ox2 [expr {$y_lo + $half}]]
    lappend labels [list OUT metal3 [expr {$ox2 - $pin_len}] [expr {$y_lo - $half}] $ox2 [expr {$y_lo + $half}]]

    # ---- Inputs: two metal3 wires of one length from the left edge,
    # each crossing the other's gate strap once, INN above INP
    set ga [wlk::preamp_pin $built $at pair_in_preamp GA]
    set gb [wlk::preamp_pin $built $at pair_in_preamp GB]
    set yc [expr {(max([lindex $ga 1], [lindex $gb 1]) + min([lindex $ga 3], [lindex $gb 3])) / 2}]
    set dy [expr {[wlk::preamp_iu input_pitch] / 2}]
    set x_end [expr {max([lindex $ga 2], [lindex $gb 2]) + $half}]
    foreach {net strap y} [list INN $ga [expr {$yc + $dy}] INP $gb [expr {$yc - $dy}]] {
        lassign [wlk::centre $strap] xs_c -
        lappend shapes [wlk::shape metal3 $ox1 [expr {$y - $half}] $x_end [expr {$y + $half}]]
        lappend shapes {*}[wlk::strap_via2 $xs_c $y]
        lappend labels [list $net metal3 $ox1 [expr {$y - $half}] [expr {$ox1 + $pin_len}] [expr {$y + $half}]]
    }

    # ---- IBIAS on metal3 from the left edge to the mirror's input strap
    set in [wlk::preamp_pin $built $at mirror_p_preamp IN]
    lassign [wlk::centre $in] xc yc
    lappend shapes {*}[wlk::strap_via2 $xc $yc]
    lappend shapes [wlk::shape metal3 $ox1 [expr {$yc - $half}] $xc [expr {$yc + $half}]]
    lappend labels [list IBIAS metal3 $ox1 [expr {$yc - $half}] [expr {$ox1 + $pin_len}] [expr {$yc + $half}]]

    # ---- Sources of the load and M6 down to their own rings
    foreach cell {pair_load_preamp pair_m6_preamp} {
        set s [wlk::preamp_pin $built $at $cell S]
        lassign $s bx1 by1 bx2 by2
        lassign [wlk::centre [dict get [wlk::preamp_ring_lines $built $at $cell VSS] bottom]] - yr
        lappend shapes [wlk::shape metal3 $bx1 $yr $bx2 $by2]
        lappend shapes {*}[wlk::stack_down [expr {($bx1 + $bx2) / 2}] $yr]
    }

    # ---- NMOS rings joined on metal1: the load's to the outer ring,
    # M6's to the load's
    set bar [wlk::preamp_iu bar_w]
    set load_lines [wlk::preamp_ring_lines $built $at pair_load_preamp VSS]
    set m6_lines   [wlk::preamp_ring_lines $built $at pair_m6_preamp VSS]
    lassign [dict get $load_lines left] qx1 qy1 qx2 qy2
    foreach f {0.3 0.7} {
        set by [expr {$qy1 + round($f * ($qy2 - $qy1 - $bar))}]
        lappend shapes [wlk::shape metal1 [expr {$line_left - $m1_w / 2}] $by $qx2 [expr {$by + $bar}]]
    }
    lassign [dict get $load_lines right] qx1 qy1 qx2 qy2
    lassign [dict get $m6_lines left] rx1 ry1 rx2 ry2
    set by [expr {($ry1 + $ry2 - $bar) / 2}]
    lappend shapes [wlk::shape metal1 $qx1 $by $rx2 [expr {$by + $bar}]]

    # ---- VDDA pin on the bottom edge, down onto the mirror's ring; VSS
    # pin beside it, on the outer ring
    set strap_w [wlk::preamp_iu strap_w]
    lassign [dict get [wlk::preamp_ring_lines $built $at mirror_p_preamp VDDA] bottom] qx1 qy1 qx2 qy2
    set yr [expr {($qy1 + $qy2) / 2}]
    set vx [expr {$mw / 2}]
    lappend shapes [wlk::shape metal3 $vx $oy1 [expr {$vx + $strap_w}] [expr {$yr + $strap_w / 2}]]
    lappend shapes {*}[wlk::stack_down [expr {$vx + $strap_w / 2}] $yr]
    lappend labels [list VDDA metal3 $vx $oy1 [expr {$vx + $strap_w}] [expr {$oy1 + $pin_len}]]
    set gx [expr {$mw / 4}]
    lappend shapes [wlk::shape metal3 $gx $oy1 [expr {$gx + $strap_w}] \
                        [expr {max($line_bottom + $m1_w / 2, $oy1 + $pin_len)}]]
    lappend shapes {*}[wlk::stack_down [expr {$gx + $strap_w / 2}] $line_bottom]
    lappend labels [list VSS metal3 $gx $oy1 [expr {$gx + $strap_w}] [expr {$oy1 + $pin_len}]]

    # ---- Capacitor's frame tied to the ring above and at the right
    set margin [wlk::cap_iu margin]
    set plate [wlk::grow [wlk::preamp_pin $built $at caparray_preamp VSS] $margin]
    lappend shapes {*}[wlk::plate_ties $plate [wlk::preamp_iu tie_w] [wlk::preamp_iu tie_pitch] \
                           $line_top $line_right $m1_w]

    # ---- Metal5 sheet on VSS over the block and its ring, joined to the
    # capacitor's shield and to the ring above the pair, so that it
    # stays on VSS without the capacitor; the via4 of each tie stands
    # inside the sheet, below the ring
    lappend shapes [list metal5 [expr {$line_left - $m1_w / 2}] [expr {$line_bottom - $m1_w / 2}] \
                                [expr {$line_right + $m1_w / 2}] [expr {$line_top + $m1_w / 2}]]
    set drop [wlk::preamp_iu strap_w]
    foreach f {0.25 0.5 0.75} {
        set x [expr {round($f * $pw)}]
        lappend shapes {*}[wlk::stack_m4 $x $line_top]
        lappend shapes {*}[wlk::via via4 $x [expr {$line_top - $drop}]]
        lappend shapes [wlk::shape metal4 [expr {$x - $half}] [expr {$line_top - $drop}] \
                                          [expr {$x + $half}] $line_top]
    }

    return [dict create shapes $shapes labels $labels names $names subcells $subcells \
                        ports {VDDA VSS INP INN OUT IBIAS} obstruct 1]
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

# wlk::preamp PARAMS: writes every part, then the preamp cell around
# them, and returns the preamp's bounding box and pins in um.
proc wlk::preamp {params} {
    variable preamp_ports
    wlk::preamp_check $params
    set cell [dict get $params cell]
    wlk::forget_cell $cell
    set built {}
    dict for {name part} [wlk::preamp_parts $params] {
        dict set built $name [wlk::build_cell [dict get $part primitive] [dict remove $part primitive]]
    }
    set draw  [wlk::preamp_draw $params $built]
    set instances [lmap inst [wlk::preamp_instances $params] {
        lassign $inst name model nets
        list $name $nets $model {}
    }]
    set spice [wlk::spice_subckt wlk::preamp $cell $preamp_ports $instances $params]
    return [wlk::finish_cell $cell wlk::preamp $draw $spice]
}
