# ----------------------------------------------------------------------
# rowcell.tcl  Finger rows with buses, straps and a guard ring
# ----------------------------------------------------------------------
# Shared drawing of the pair, the mirror, the stage and the
# pseudo-resistor. Each row's contacted strips rise on metal1 to metal2
# buses above the row. A bus on the ring's net drops onto the ring, a
# bus on a gate strap's net runs left to that strap, an inner net's bus
# only joins its strips, and every other bus ends in a metal3 strap at
# the right. Gate contacts run on metal1 to metal2 straps at the left,
# or on a short bar to a strip of their own row that has no bus.

namespace eval wlk {}

# ---- Ring hole -----------------------------------------------------------------

# Spacings {layers distance} of a tap band of the given width, with its
# contact line along its middle, to the diffusion, poly and li layers
# of the devices beside it.
proc wlk::tap_spacings {ring width} {
    set inset [expr {($width - [wlk::rule ct]) / 2}]
    set diff  [expr {$ring eq "ntap" ? [wlk::rule mvdiff_mvtap] : [wlk::rule mvndiff_mvptap]}]
    return [list \
        [list {mvndiff mvpdiff mvnmos mvpmos mvndc mvpdc} $diff] \
        [list {pc}                                     [wlk::rule pc_pdiff]] \
        [list {poly}                                   [wlk::rule poly_tap]] \
        [list {li mvndc mvpdc pc}                      [expr {[wlk::rule li_sp] - $inset}]]]
}

# Smallest hole for a tap ring of the given width around the shapes,
# keeping each layer's spacing to the ring's tap, li and metal1. Upper
# metal is kept inside the ring's metal1 too, so that the ring bounds
# the whole cell. A ring whose metal1 is wide (wide 1) keeps the wide
# metal1 spacing.
proc wlk::ring_hole {ring shapes width {wide 0}} {
    set inset [expr {($width - [wlk::rule ct]) / 2}]
    set m1in  [expr {$inset - [wlk::ring_m1_enc]}]
    set m1sp  [wlk::rule [expr {$wide ? "m1_sp_wide" : "m1_sp"}]]
    set groups [wlk::tap_spacings $ring $width]
    lappend groups [list {metal1 mcon via1 metal2 via2 metal3} [expr {$m1sp - $m1in}]]
    set boxes {}
    foreach g $groups {
        lassign $g layers d
        set b [wlk::shapes_bbox $shapes $layers]
        if {$b ne {}} { lappend boxes [wlk::grow $b $d] }
    }
    return [wlk::box_union $boxes]
}

# ---- Tap stripes between rows --------------------------------------------------

# Lowest edge that a tap band may take above the shapes (side above) or
# highest below them (side below), by the spacings of wlk::tap_spacings.
proc wlk::tap_clear {ring width shapes side} {
    set edges {}
    foreach g [wlk::tap_spacings $ring $width] {
        lassign $g layers d
        set b [wlk::shapes_bbox $shapes $layers]
        if {$b eq {}} { continue }
        lappend edges [expr {$side eq "above" ? [lindex $b 3] + $d : [lindex $b 1] - $d}]
    }
    return [expr {$side eq "above" ? [tcl::mathfunc::max {*}$edges] : [tcl::mathfunc::min {*}$edges]}]
}

# Contact line {cy1 cy2} along the middle of a tap band from y1 to y2.
proc wlk::band_line {y1 y2} {
    set cy1 [expr {($y1 + $y2 - [wlk::rule ct]) / 2}]
    return [list $cy1 [expr {$cy1 + [wlk::rule ct]}]]
}

# A tap band from y1 to y2 across the ring's hole, clear of the ring's
# own tap, contacted along its middle and joined to the ring on li at
# both ends. It carries no metal, so the rows' buses pass over it.
proc wlk::tap_stripe {ring hole width y1 y2} {
    lassign $hole hx1 - hx2
    set tap [expr {$ring eq "ntap" ? "mvnsd" : "mvpsd"}]
    set ct  [expr {$ring eq "ntap" ? "mvnsc" : "mvpsc"}]
    set gap [wlk::rule tap_sp]
    set enc [expr {($width - [wlk::rule ct]) / 2}]
    set mid [expr {$width / 2}]
    lassign [wlk::band_line $y1 $y2] cy1 cy2
    return [list \
        [wlk::shape $tap [expr {$hx1 + $gap}] $y1 [expr {$hx2 - $gap}] $y2] \
        [wlk::shape $ct  [expr {$hx1 + $gap + $enc}] $cy1 [expr {$hx2 - $gap - $enc}] $cy2] \
        [wlk::shape li   [expr {$hx1 - $mid}] $cy1 [expr {$hx2 + $mid}] $cy2]]
}

# ---- Latch-up reach ------------------------------------------------------------

# Largest finger width (internal units) that the reach allows a row
# whose tap contacts lie d_below and d_above from its edges, one grid
# step inside: the middle is reached from both sides up to 2 reach -
# d_below - d_above, and the whole row from the nearer side alone up to
# reach - min(d_below, d_above).
proc wlk::reach_w_max {d_below d_above} {
    set reach [expr {[wlk::rule lu_reach] - 1}]
    return [expr {max($reach - min($d_below, $d_above), 2 * $reach - $d_below - $d_above)}]
}

# 1 when every point of the spec's diffusion lies within the reach of a
# tap contact above or below it.
proc wlk::rowcell_fits {spec} {
    foreach m [dict get [wlk::rowcell_draw $spec] margins] {
        if {[dict get $spec w] > [wlk::reach_w_max {*}$m]} { return 0 }
    }
    return 1
}

# Largest unfolded finger width (internal units) that fits, with or
# without stripes, found by bisection between the kit's least and
# largest W. build is as for wlk::rowcell_plan.
proc wlk::rowcell_bound {build stripes} {
    lassign [lmap um [wlk::size_range w] { wlk::to_iu $um }] lo hi
    if {![wlk::rowcell_fits [dict replace [{*}$build 1 $lo] stripes $stripes]]} { return 0 }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[wlk::rowcell_fits [dict replace [{*}$build 1 $mid] stripes $stripes]]} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return $lo
}

# Fold of a row cell, as {k width stripes}: unfolded where the rows fit
# the latch-up reach, first without tap stripes between them and then
# with them; else each finger folded into the least k fingers of w/k,
# rounded to the grid, that fit with stripes between any rows. build is
# a command prefix that takes k and the finger width in internal units
# and returns the row-cell spec.
proc wlk::rowcell_plan {build w} {
    set spec  [{*}$build 1 $w]
    set multi [expr {[llength [dict get $spec rows]] > 1}]
    foreach stripes [expr {$multi ? {0 1} : {0}}] {
        if {[wlk::rowcell_fits [dict replace $spec stripes $stripes]]} {
            return [list 1 $w $stripes]
        }
    }
    set least [wlk::to_iu [lindex [wlk::size_range w] 0]]
    for {set k 2} {1} {incr k} {
        set fw [expr {round(double($w) / $k)}]
        if {$fw < $least} {
            error "wlk: no fold of a [wlk::to_um $w] um finger fits the latch-up reach"
        }
        set spec [{*}$build $k $fw]
        set stripes [expr {[llength [dict get $spec rows]] > 1}]
        if {[wlk::rowcell_fits [dict replace $spec stripes $stripes]]} {
            return [list $k $fw $stripes]
        }
    }
}

# spec keys, lengths in internal units:
#   type w dummies          device type, finger width, dummies per end
#   tie                     bulk (the default): dummies on the ring's net;
#                           end: on the net of the end strip beside them
#   rows                    {gates nets} per row, as wlk::finger_row takes
#   level                   gate level of each device
#   straps                  {net x devices} per gate strap at the left
#   buses                   nets of the buses above every row, in order
#   inner                   nets whose buses only join their strips
#   links                   {net devices} per net whose strips stay on
#                           their row, joined on metal1 below it to the
#                           gates of the devices at their gate level; no
#                           other gate of that level may lie between them
#   ring ring_width net well   ring type, width and nets
#   ports                   port order
#   stripes                 1: a tap band on the ring's net between rows
# The result holds margins: {below above} per row, the distance from
# its diffusion to the nearest tap contact on each side.
proc wlk::rowcell_draw {spec} {
    set stripes 0
    set inner   {}
    set links   {}
    set tie     bulk
    dict with spec {}
    set straps_by_net {}
    foreach st $straps { dict set straps_by_net [lindex $st 0] $st }

    # ---- Placement
    set via1_pad   [expr {[wlk::rule via1] / 2 + [wlk::rule via1_enc1]}]
    set via2_pad   [expr {[wlk::rule via2] / 2 + [wlk::rule m2_via2_enc1]}]
    set m3_pad     [expr {[wlk::rule via2] / 2 + [wlk::rule m3_via2_enc]}]
    set gate_half  [expr {[wlk::rule mcon] / 2 + [wlk::rule m1_mcon_enc]}]
    set bus_pitch  [expr {2 * $via2_pad + [wlk::rule m2_sp] + 10}]
    set bus_first  [expr {$w + 40 + $via1_pad}]
    set row_top    [expr {$bus_first + ([llength $buses] - 1) * $bus_pitch + $via2_pad}]
    set row_gap    60
    # source and drain straps right of the row, each of at least the
    # metal3 minimum area
    set strap_gap   60
    set strap_pitch [expr {2 * $m3_pad + [wlk::rule m3_sp] + 14}]
    set strap_least [expr {[wlk::area_rule m3_area] / (2 * $m3_pad) + 1}]

    # ---- Rows, each with its strip columns up to its buses; a stripe
    # between two rows takes the middle of the room that both leave it
    set shapes {}
    set placed {}
    set bands  {}
    set dy     0
    set width  0
    foreach r $rows {
        lassign $r gates nets
        set row [wlk::finger_row $type $w $gates $nets $net $dummies $level $tie]
        set own [dict get $row shapes]
        if {$placed ne {}} {
            set below [lindex $placed end]
            set dy [expr {[dict get $below dy] + [dict get $below row bottom] - $row_gap - $row_top}]
            if {$stripes} {
                set upper [wlk::shapes_move [dict get $below row shapes] 0 [dict get $below dy]]
                set top   [wlk::tap_clear $ring $ring_width $upper below]
                set low   [expr {[wlk::tap_clear $ring $ring_width $own above] + $dy}]
                set short [expr {$ring_width - ($top - $low)}]
                if {$short > 0} {
                    incr dy [expr {-$short}]
                    incr low [expr {-$short}]
                }
                set y1 [expr {($top + $low - $ring_width) / 2}]
                lappend bands [list $y1 [expr {$y1 + $ring_width}]]
            }
        }
        lappend shapes {*}[wlk::shapes_move $own 0 $dy]
        set width [expr {max($width, [dict get $row width])}]

        set first {}
        set last  {}
        foreach strip [dict get $row strips] {
            lassign $strip n cx1 cx2 role
            if {$role ne "active" || $n ni $buses} { continue }
            set yc [expr {$dy + $bus_first + [lsearch -exact $buses $n] * $bus_pitch}]
            set xc [expr {($cx1 + $cx2) / 2}]
            lassign [wlk::strip_metal $cx1 $cx2] mx1 mx2
            lappend shapes [wlk::shape metal1 $mx1 [expr {$dy + $w}] $mx2 [expr {$yc + $via1_pad}]]
            lappend shapes {*}[wlk::via via1 $xc $yc]
            if {![dict exists $first $n]} { dict set first $n $xc }
            dict set last $n $xc
        }

        # each linked net's strips down to a metal1 bar over its gates
        foreach link $links {
            lassign $link n devs
            set xs {}
            foreach g [dict get $row gates] {
                lassign $g gd gx1 gx2
                if {$gd in $devs} { lappend xs $gx1 $gx2 }
            }
            if {$xs eq {}} { continue }
            set yc [expr {$dy + [lindex [dict get $row levels] [dict get $level [lindex $devs 0]]]}]
            foreach strip [dict get $row strips] {
                lassign $strip sn cx1 cx2 role
                if {$sn ne $n || $role ne "active"} { continue }
                lassign [wlk::strip_metal $cx1 $cx2] mx1 mx2
                lappend shapes [wlk::shape metal1 $mx1 [expr {$yc - $gate_half}] $mx2 $dy]
                lappend xs $mx1 $mx2
            }
            lappend shapes [wlk::shape metal1 [tcl::mathfunc::min {*}$xs] [expr {$yc - $gate_half}] \
                                              [tcl::mathfunc::max {*}$xs] [expr {$yc + $gate_half}]]
        }
        lappend placed [dict create dy $dy row $row first $first last $last]
    }

    # ---- Gate straps at the left, each up to its bus where it has one
    set labels {}
    foreach st $straps {
        lassign $st sn xc devs
        set ys {}
        foreach r $placed {
            set row  [dict get $r row]
            set yc   [expr {[dict get $r dy] + [lindex [dict get $row levels] [dict get $level [lindex $devs 0]]]}]
            foreach g [dict get $row gates] {
                lassign $g gd gx1 gx2
                if {$gd in $devs} { set end $gx2 }
            }
            lappend shapes [wlk::shape metal1 [expr {$xc - $via1_pad}] [expr {$yc - $gate_half}] \
                                              $end [expr {$yc + $gate_half}]]
            lappend shapes {*}[wlk::via via1 $xc $yc]
            lappend ys $yc
            if {$sn in $buses} {
                set yb [expr {[dict get $r dy] + $bus_first + [lsearch -exact $buses $sn] * $bus_pitch}]
                lappend shapes [wlk::shape metal2 [expr {$xc - $via1_pad}] [expr {$yb - $via1_pad}] \
                                                  [expr {[dict get $r last $sn] + $via1_pad}] [expr {$yb + $via1_pad}]]
                lappend ys $yb
            }
        }
        set box [list [expr {$xc - $via1_pad}] [expr {[tcl::mathfunc::min {*}$ys] - $via1_pad}] \
                      [expr {$xc + $via1_pad}] [expr {[tcl::mathfunc::max {*}$ys] + $via1_pad}]]
        lappend shapes [list metal2 {*}$box]
        lappend labels [list $sn metal2 {*}$box]
    }

    # ---- Inner buses, from the first strip of their net to the last
    set bus_least [expr {[wlk::area_rule m2_area] / (2 * $via1_pad) + 1}]
    foreach n $inner {
        set k [lsearch -exact $buses $n]
        foreach r $placed {
            set yc [expr {[dict get $r dy] + $bus_first + $k * $bus_pitch}]
            set x0 [expr {[dict get $r first $n] - $via1_pad}]
            set x1 [expr {max([dict get $r last $n] + $via1_pad, $x0 + $bus_least)}]
            lappend shapes [wlk::shape metal2 $x0 [expr {$yc - $via1_pad}] $x1 [expr {$yc + $via1_pad}]]
        }
    }

    # ---- Buses that end in metal3 straps at the right
    foreach n $buses k [lsearch -all $buses *] {
        if {$n eq $net || $n in $inner || [dict exists $straps_by_net $n]} { continue }
        set xc [expr {$width + $strap_gap + $m3_pad + $k * $strap_pitch}]
        set ys {}
        foreach r $placed {
            set yc [expr {[dict get $r dy] + $bus_first + $k * $bus_pitch}]
            set x0 [expr {[dict get $r first $n] - $via1_pad}]
            lappend shapes [wlk::shape metal2 $x0 [expr {$yc - $via1_pad}] \
                                              [expr {$xc + $via2_pad}] [expr {$yc + $via1_pad}]]
            lappend shapes {*}[wlk::via via2 $xc $yc]
            lappend ys $yc
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $m3_pad}]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys] + $m3_pad, $y1 + $strap_least)}]
        set box [list [expr {$xc - $m3_pad}] $y1 [expr {$xc + $m3_pad}] $y2]
        lappend shapes [list metal3 {*}$box]
        lappend labels [list $n metal3 {*}$box]
    }

    # ---- Ring, stripes, tie strips on li, and the ring net's bus onto the ring
    set wide [expr {[wlk::ring_m1_width $ring $ring_width [expr {$well eq $net}]] >= [wlk::rule m1_wide]}]
    set hole [wlk::ring_hole $ring $shapes $ring_width $wide]
    set rd   [wlk::ring_draw $ring $hole $ring_width $net $well]
    lappend shapes {*}[dict get $rd shapes]
    foreach b $bands {
        lappend shapes {*}[wlk::tap_stripe $ring $hole $ring_width {*}$b]
    }
    lappend labels {*}[dict get $rd labels]
    lassign $hole hx1 hy1 hx2 hy2
    set li_mid [expr {$ring_width / 2}]
    lassign [lindex [dict get $rd m1] 1] m1_hole m1_width
    set x_ring [expr {[lindex $m1_hole 2] + $m1_width / 2}]
    foreach r $placed {
        set dy  [dict get $r dy]
        set row [dict get $r row]
        lassign [dict get $row tie_span] ty1 ty2
        set left  [lindex [dict get $row strips] 0 2]
        set right [lindex [dict get $row strips] end 1]
        if {$tie eq "bulk"} {
            lappend shapes [wlk::shape li [expr {$hx1 - $li_mid}] [expr {$dy + $ty1}] $left  [expr {$dy + $ty2}]]
            lappend shapes [wlk::shape li $right [expr {$dy + $ty1}] [expr {$hx2 + $li_mid}] [expr {$dy + $ty2}]]
        }
        if {$net in $buses} {
            set yc [expr {$dy + $bus_first + [lsearch -exact $buses $net] * $bus_pitch}]
            set x0 [expr {[dict get $r first $net] - $via1_pad}]
            lappend shapes [wlk::shape metal2 $x0 [expr {$yc - $via1_pad}] \
                                              [expr {$x_ring + $via1_pad}] [expr {$yc + $via1_pad}]]
            lappend shapes {*}[wlk::via via1 $x_ring $yc]
        }
    }

    # ---- Distance of each row's diffusion to the tap contacts beside it
    lassign [wlk::tap_line $hole $ring_width] - line_y1 - line_y2
    set below [list $line_y1]
    set above [list $line_y2]
    foreach b $bands {
        lassign [wlk::band_line {*}$b] cy1 cy2
        lappend below $cy2
        lappend above $cy1
    }
    set margins {}
    foreach r $placed {
        set y1 [dict get $r dy]
        set y2 [expr {$y1 + $w}]
        set d_below [tcl::mathfunc::min {*}[lmap y $below { expr {$y <= $y1 ? $y1 - $y : inf} }]]
        set d_above [tcl::mathfunc::min {*}[lmap y $above { expr {$y >= $y2 ? $y - $y2 : inf} }]]
        lappend margins [list $d_below $d_above]
    }
    return [dict create shapes $shapes labels $labels ports $ports rows $placed margins $margins]
}
