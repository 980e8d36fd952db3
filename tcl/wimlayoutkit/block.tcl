# ----------------------------------------------------------------------
# block.tcl  Placement and wiring helpers of blocks built from parts
# ----------------------------------------------------------------------

namespace eval wlk {}

# ---- Parts ---------------------------------------------------------------------

# Checks each part's dict with its primitive; a refused part is named
# by the first of the block's keys that it is made from.
proc wlk::check_parts {who params parts keys} {
    dict for {cell part} $parts {
        set primitive [dict get $part primitive]
        if {[catch {wlk::${primitive}_check [dict remove $part primitive]} msg]} {
            set key [lindex [dict get $keys $cell] 0]
            wlk::bad $who $key [dict get $params $key] "makes a part that is refused ($msg)"
        }
    }
}

# Box of a part's pin {layer x1 y1 x2 y2} (um) in internal units,
# moved to the part's place.
proc wlk::pin_box {part net dx dy} {
    if {![dict exists $part pins $net]} {
        error "wlk: part [dict get $part cell] has no pin $net"
    }
    lassign [dict get $part pins $net] layer x1 y1 x2 y2
    return [list [expr {[wlk::to_iu $x1] + $dx}] [expr {[wlk::to_iu $y1] + $dy}] \
                 [expr {[wlk::to_iu $x2] + $dx}] [expr {[wlk::to_iu $y2] + $dy}]]
}

proc wlk::part_size {part} {
    lassign [dict get $part bbox] x1 y1 x2 y2
    return [list [wlk::to_iu $x2] [wlk::to_iu $y2]]
}

# ---- Wiring --------------------------------------------------------------------

# Via1 and via2 stacked at (x, y): metal1 up to metal3.
proc wlk::stack_down {x y} {
    return [list {*}[wlk::via via1 $x $y] {*}[wlk::via via2 $x $y]]
}

# Metal3 ties from a capacitor plate's top and right edges to a ring's
# metal1 lines above and at the right, one every step, dropped onto the
# ring through via2 and via1.
proc wlk::plate_ties {plate tie step line_top line_right m1_w} {
    lassign $plate qx1 qy1 qx2 qy2
    set out {}
    for {set tx [expr {$qx1 + $step / 2}]} {$tx + $tie < $qx2} {incr tx $step} {
        lappend out [wlk::shape metal3 $tx [expr {$qy2 - $tie}] [expr {$tx + $tie}] [expr {$line_top + $m1_w / 2}]]
        lappend out {*}[wlk::stack_down [expr {$tx + $tie / 2}] $line_top]
    }
    for {set ty [expr {$qy1 + $step / 2}]} {$ty + $tie < $qy2} {incr ty $step} {
        lappend out [wlk::shape metal3 [expr {$qx2 - $tie}] $ty [expr {$line_right + $m1_w / 2}] [expr {$ty + $tie}]]
        lappend out {*}[wlk::stack_down $line_right [expr {$ty + $tie / 2}]]
    }
    return $out
}

# Via2 and via3 stacked at (x, y): metal2 up to metal4, with a metal3
# pad square enough to hold the metal3 minimum area.
proc wlk::stack_up {x y} {
    set h [expr {(round(ceil(sqrt([wlk::area_rule m3_area]))) + 1) / 2}]
    return [list {*}[wlk::via via2 $x $y] {*}[wlk::via via3 $x $y] \
                 [wlk::shape metal3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]]
}

# Via2 on a metal2 strap no wider than its pad: the cut's metal2
# overlap lies along the strap, so no metal2 is added at the sides,
# where a neighbouring strap may stand at the plain spacing.
proc wlk::strap_via2 {x y} {
    set via [wlk::via via2 $x $y]
    return [lrange $via 1 end]
}

# Vias stacked at (x, y) from metal1 up to metal4, with pads that hold
# each metal's minimum area.
proc wlk::stack_m4 {x y} {
    return [list {*}[wlk::stack_down $x $y] {*}[wlk::stack_up $x $y]]
}

proc wlk::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}
