# ----------------------------------------------------------------------
# geom.tcl  Grid, boxes and shape lists in Magic internal units
# ----------------------------------------------------------------------
# A box is {x1 y1 x2 y2} with x1 < x2 and y1 < y2. A shape is
# {layer x1 y1 x2 y2}, a layer being a Magic paint type. A label is
# {text layer x1 y1 x2 y2}. Every coordinate is an integer count of
# 5 nm steps, the internal unit of Magic with the sky130A grid.

namespace eval wlk {}

# ---- Grid --------------------------------------------------------------------

# Length in um to internal units; refuses a value off the 5 nm grid.
proc wlk::to_iu {um} {
    set steps [expr {$um * 1000.0 / $wlk::rule_nm(grid)}]
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) > 1e-6} {
        error "wlk: $um um is off the $wlk::rule_nm(grid) nm grid"
    }
    return $whole
}

# A placement value in nm, from a table such as wlk::filter_nm, in
# internal units.
proc wlk::table_iu {table name} {
    upvar #0 wlk::$table values
    return [expr {$values($name) / $wlk::rule_nm(grid)}]
}

# Internal units to um, as a plain decimal.
proc wlk::to_um {iu} {
    return [format %.3f [expr {$iu * $wlk::rule_nm(grid) / 1000.0}]]
}

proc wlk::on_grid {um} {
    return [expr {![catch {wlk::to_iu $um}]}]
}

# ---- Boxes -------------------------------------------------------------------

proc wlk::box {x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    return [list $x1 $y1 $x2 $y2]
}

proc wlk::grow {box d} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $d}] [expr {$y1 - $d}] \
                 [expr {$x2 + $d}] [expr {$y2 + $d}]]
}

proc wlk::box_w {box} { return [expr {[lindex $box 2] - [lindex $box 0]}] }
proc wlk::box_h {box} { return [expr {[lindex $box 3] - [lindex $box 1]}] }

# Union bounding box of a list of boxes; empty list gives {}.
proc wlk::box_union {boxes} {
    set out {}
    foreach b $boxes {
        if {$out eq {}} { set out $b; continue }
        lassign $out ax1 ay1 ax2 ay2
        lassign $b bx1 by1 bx2 by2
        set out [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
                      [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
    }
    return $out
}

# ---- Shapes ------------------------------------------------------------------

proc wlk::shape {layer x1 y1 x2 y2} {
    return [list $layer {*}[wlk::box $x1 $y1 $x2 $y2]]
}

# Bounding box of the shapes on the given layers (all layers if none).
proc wlk::shapes_bbox {shapes {layers {}}} {
    set boxes {}
    foreach s $shapes {
        if {$layers ne {} && [lindex $s 0] ni $layers} { continue }
        lappend boxes [lrange $s 1 4]
    }
    return [wlk::box_union $boxes]
}

proc wlk::shapes_move {shapes dx dy} {
    set out {}
    foreach s $shapes {
        lassign $s layer x1 y1 x2 y2
        lappend out [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                                 [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $out
}

# Labels are {net layer x1 y1 x2 y2}.
proc wlk::labels_move {labels dx dy} {
    set out {}
    foreach lab $labels {
        lassign $lab net layer x1 y1 x2 y2
        lappend out [list $net $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                                      [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $out
}

# Closed loop of four rectangles around a hole, of the given width.
proc wlk::loop {layer hole width} {
    lassign $hole x1 y1 x2 y2
    set X1 [expr {$x1 - $width}]
    set Y1 [expr {$y1 - $width}]
    set X2 [expr {$x2 + $width}]
    set Y2 [expr {$y2 + $width}]
    return [list [wlk::shape $layer $X1 $Y1 $X2 $y1] \
                 [wlk::shape $layer $X1 $y2 $X2 $Y2] \
                 [wlk::shape $layer $X1 $y1 $x1 $y2] \
                 [wlk::shape $layer $x2 $y1 $X2 $y2]]
}

# Contact strips on the four sides of a loop, each cut back by corner at
# both ends so that the cut arrays of two sides never meet. A side too
# short to hold a strip as long as the loop is wide gets none.
proc wlk::loop_contacts {layer hole width corner} {
    lassign $hole x1 y1 x2 y2
    set X1 [expr {$x1 - $width}]
    set Y1 [expr {$y1 - $width}]
    set X2 [expr {$x2 + $width}]
    set Y2 [expr {$y2 + $width}]
    set out {}
    if {($X2 - $corner) - ($X1 + $corner) >= $width} {
        lappend out [wlk::shape $layer [expr {$X1 + $corner}] $Y1 [expr {$X2 - $corner}] $y1]
        lappend out [wlk::shape $layer [expr {$X1 + $corner}] $y2 [expr {$X2 - $corner}] $Y2]
    }
    if {($Y2 - $corner) - ($Y1 + $corner) >= $width} {
        lappend out [wlk::shape $layer $X1 [expr {$Y1 + $corner}] $x1 [expr {$Y2 - $corner}]]
        lappend out [wlk::shape $layer $x2 [expr {$Y1 + $corner}] $X2 [expr {$Y2 - $corner}]]
    }
    return $out
}

# ---- Vias --------------------------------------------------------------------

# Square via of Magic's minimum tile centred on (x, y), with metal pads
# below and above grown to the directional overlap on every side.
proc wlk::via {kind x y} {
    switch -- $kind {
        via1 { set t [wlk::rule via1]; set e [wlk::rule via1_enc1]
               set lo metal1; set up metal2; set eu $e }
        via2 { set t [wlk::rule via2]; set e [wlk::rule m2_via2_enc1]
               set lo metal2; set up metal3; set eu [wlk::rule m3_via2_enc] }
        via3 { set t [wlk::rule via3]; set e [wlk::rule m3_via3_enc1]
               set lo metal3; set up metal4; set eu [wlk::rule m4_via3_enc] }
        via4 { set t [expr {[wlk::rule via4] + 2 * [wlk::rule m4_via4_enc]}]; set e 0
               set lo metal4; set up metal5
               set eu [expr {[wlk::rule m5_via4_enc] - [wlk::rule m4_via4_enc]}] }
        default { error "wlk: no via kind '$kind'" }
    }
    set h  [expr {$t / 2}]
    set x1 [expr {$x - $h}]
    set y1 [expr {$y - $h}]
    set x2 [expr {$x1 + $t}]
    set y2 [expr {$y1 + $t}]
    return [list [wlk::shape $lo   {*}[wlk::grow [list $x1 $y1 $x2 $y2] $e]] \
                 [wlk::shape $up   {*}[wlk::grow [list $x1 $y1 $x2 $y2] $eu]] \
                 [wlk::shape $kind $x1 $y1 $x2 $y2]]
}
