# ----------------------------------------------------------------------
# rowcell.tcl  Finger rows with buses, straps and a guard ring
# ----------------------------------------------------------------------
# Shared drawing of the pair and the mirror. Each row's contacted strips
# rise on metal1 to metal2 buses above the row. A bus on the ring's net
# drops onto the ring, a bus on a gate strap's net runs left to that
# strap, and every other bus ends in a metal3 strap at the right. Gate
# contacts run on metal1 to metal2 straps at the left.

namespace eval wlk {}

# ---- Ring hole -----------------------------------------------------------------

# Smallest hole for a tap ring of the given width around the shapes,
# keeping each layer's spacing to the ring's tap, li and metal1. Upper
# metal is kept inside the ring's metal1 too, so that the ring bounds
# the whole cell.
proc wlk::ring_hole {ring shapes width} {
    set inset [expr {($width - [wlk::rule ct]) / 2}]
    set m1in  [expr {$inset - [wlk::ring_m1_enc]}]
    set diff  [expr {$ring eq "ntap" ? [wlk::rule mvdiff_mvtap] : [wlk::rule mvndiff_mvptap]}]
    set groups [list \
        [list {mvndiff mvpdiff mvnmos mvpmos mvndc mvpdc} $diff] \
        [list {pc}                                     [wlk::rule pc_pdiff]] \
        [list {poly}                                   [wlk::rule poly_tap]] \
        [list {li mvndc mvpdc pc}                      [expr {[wlk::rule li_sp] - $inset}]] \
        [list {metal1 mcon via1 metal2 via2 metal3}    [expr {[wlk::rule m1_sp] - $m1in}]]]
    set boxes {}
    foreach g $groups {
        lassign $g layers d
        set b [wlk::shapes_bbox $shapes $layers]
        if {$b ne {}} { lappend boxes [wlk::grow $b $d] }
    }
    return [wlk::box_union $boxes]
}

# spec keys, lengths in internal units:
#   type w dummies          device type, finger width, dummies per end
#   rows                    {gates nets} per row, as wlk::finger_row takes
#   level                   gate level of each device
#   straps                  {net x devices} per gate strap at the left
#   buses                   nets of the buses above every row, in order
#   ring ring_width net well   ring type, width and nets
#   ports                   port order
proc wlk::rowcell_draw {spec} {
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

    # ---- Rows, each with its strip columns up to its buses
    set shapes {}
    set placed {}
    set dy     0
    set width  0
    foreach r $rows {
        lassign $r gates nets
        set row [wlk::finger_row $type $w $gates $nets $net $dummies $level]
        if {$placed ne {}} {
            set below [lindex $placed end]
            set dy [expr {[dict get $below dy] + [dict get $below row bottom] - $row_gap - $row_top}]
        }
        lappend shapes {*}[wlk::shapes_move [dict get $row shapes] 0 $dy]
        set width [expr {max($width, [dict get $row width])}]

        set first {}
        set last  {}
        foreach strip [dict get $row strips] {
            lassign $strip n cx1 cx2 role
            if {$role ne "active"} { continue }
            set yc [expr {$dy + $bus_first + [lsearch -exact $buses $n] * $bus_pitch}]
            set xc [expr {($cx1 + $cx2) / 2}]
            lassign [wlk::strip_metal $cx1 $cx2] mx1 mx2
            lappend shapes [wlk::shape metal1 $mx1 [expr {$dy + $w}] $mx2 [expr {$yc + $via1_pad}]]
            lappend shapes {*}[wlk::via via1 $xc $yc]
            if {![dict exists $first $n]} { dict set first $n $xc }
            dict set last $n $xc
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

    # ---- Buses that end in metal3 straps at the right
    foreach n $buses k [lsearch -all $buses *] {
        if {$n eq $net || [dict exists $straps_by_net $n]} { continue }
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

    # ---- Ring, tie strips on li, and the ring net's bus onto the ring
    set hole [wlk::ring_hole $ring $shapes $ring_width]
    set rd   [wlk::ring_draw $ring $hole $ring_width $net $well]
    lappend shapes {*}[dict get $rd shapes]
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
        lappend shapes [wlk::shape li [expr {$hx1 - $li_mid}] [expr {$dy + $ty1}] $left  [expr {$dy + $ty2}]]
        lappend shapes [wlk::shape li $right [expr {$dy + $ty1}] [expr {$hx2 + $li_mid}] [expr {$dy + $ty2}]]
        if {$net in $buses} {
            set yc [expr {$dy + $bus_first + [lsearch -exact $buses $net] * $bus_pitch}]
            set x0 [expr {[dict get $r first $net] - $via1_pad}]
            lappend shapes [wlk::shape metal2 $x0 [expr {$yc - $via1_pad}] \
                                              [expr {$x_ring + $via1_pad}] [expr {$yc + $via1_pad}]]
            lappend shapes {*}[wlk::via via1 $x_ring $yc]
        }
    }
    return [dict create shapes $shapes labels $labels ports $ports rows $placed]
}
