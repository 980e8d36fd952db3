# ----------------------------------------------------------------------
# caparray.tcl  MIM unit-capacitor array with dummy ring and met5 shield
# ----------------------------------------------------------------------
# Units of sky130_fd_pr__cap_mim_m3_1 stand on one metal3 bottom plate
# at the ring net. Given a bottom net of their own, the active units
# stand on a metal3 island inside a frame at the ring net that carries
# the dummies, and the island reaches its pin at the cell's foot on
# metal2 under the frame. Active units fill whole rows of the grid,
# and the rows of each group lie symmetric about the centre row, so
# that every group's centroid is the array's centre. Each active row's
# top plates are joined by one metal4 band across the row's middle,
# which leaves the array at the left and drops through a via3 to its
# group's metal3 track; the tracks stand side by side left of the
# bottom plate and end in metal4 pins below it. A ring of dummy units
# has its top plates on metal4 pads above and below the bands, joined
# around the ring, tied down to the bottom plate at the corners and,
# with the shield, up to the metal5 shield that covers the bottom
# plate and the tracks.

# ---- Placement values, in nm -------------------------------------------------------

# The tracks keep 0.4 um from the bottom plate, which is wider than
# 3 um (met3.3d); between tracks of 1.8 um the plain spacing holds.
namespace eval wlk {
    variable cap_nm
    array set cap_nm {
        gap         2000
        inset       300
        band        2000
        band_ct     600
        pad         2300
        margin      3000
        track_w     1800
        plate_sp    400
        pin_drop    3000
        tie         2500
    }
}

interp alias {} wlk::cap_iu {} wlk::table_iu cap_nm

# Least unit side (um) along y: two dummy pads, the band, and metal4
# spacing between them. Units of w (um) at m4_wide or more join their
# dummy pads into columns of wide metal4, which keep the wide spacing.
proc wlk::cap_l_min_um {{w 0}} {
    variable cap_nm
    set sp [expr {$w * 1000 >= $wlk::rule_nm(m4_wide) ? "m4_sp_wide" : "m4_sp"}]
    return [expr {(2 * $cap_nm(pad) + $cap_nm(band) + 2 * $wlk::rule_nm($sp)) / 1000.0}]
}

# ---- Dummy pads ----------------------------------------------------------------------

# Contact of a dummy's metal4 pad on the pad's left half, and the via4
# of its right half up to the shield, for a unit at x of width w_iu and
# a pad from py1 to py2. Boxes are {layer x1 y1 x2 y2}, left as computed
# so that a unit too narrow shows as a negative or short box.
proc wlk::cap_pad_cut {x w_iu py1 py2} {
    set inset [wlk::cap_iu inset]
    set edge  [expr {$x + $w_iu / 2 - [wlk::rule m4_sp] / 2}]
    return [list mimcc [expr {$x + $inset}] [expr {$py1 + $inset}] $edge [expr {$py2 - $inset}]]
}

proc wlk::cap_pad_via4 {x w_iu py1 py2} {
    set e    [expr {[wlk::rule m4_via4_enc] + 10}]
    set edge [expr {$x + $w_iu / 2 + [wlk::rule m4_sp] / 2}]
    return [list via4 $edge [expr {$py1 + $e}] [expr {$x + $w_iu - $e}] [expr {$py2 - $e}]]
}

# Least unit width (um) at which the pads' contacts and, with the
# shield, their via4 keep the width of Magic's contact tiles: via3 for
# a MIM contact, via4 with its metal4 overlap on both sides.
proc wlk::cap_w_least {shield} {
    set cut  [wlk::rule via3]
    set via  [expr {[wlk::rule via4] + 2 * [wlk::rule m4_via4_enc]}]
    set pad  [wlk::cap_iu pad]
    for {set w [wlk::to_iu [expr {$wlk::rule_nm(capm_w) / 1000.0}]]} {1} {incr w} {
        set c [wlk::cap_pad_cut 0 $w 0 $pad]
        set v [wlk::cap_pad_via4 0 $w 0 $pad]
        if {[lindex $c 3] - [lindex $c 1] < $cut} { continue }
        if {$shield eq "on" && [lindex $v 3] - [lindex $v 1] < $via} { continue }
        return [wlk::um_text [wlk::to_um $w]]
    }
}

# ---- Parameters ----------------------------------------------------------------------

proc wlk::caparray_spec {params} {
    set spec [list \
        {cell       cell} \
        {kit        kit} \
        [list w     length [list [expr {$wlk::rule_nm(capm_w) / 1000.0}] 100]] \
        [list l     length [list [wlk::cap_l_min_um] 100]] \
        {grid       counts {1 32}} \
        {groups     count  {1 8}} \
        {counts     counts {1 1024}} \
        {shield     enum   {on off}} \
        {net        net}]
    if {[catch {dict exists $params bottom} has] == 0 && $has} {
        lappend spec {bottom net}
    }
    return $spec
}

# Net of the active units' bottom plate: the key bottom, else the ring net.
proc wlk::caparray_bottom {params} {
    if {[dict exists $params bottom]} { return [dict get $params bottom] }
    return [dict get $params net]
}

proc wlk::caparray_check {params} {
    set who wlk::caparray
    wlk::check_params $who [wlk::caparray_spec $params] $params
    set w     [dict get $params w]
    set least [wlk::cap_w_least [dict get $params shield]]
    if {$w < $least} {
        wlk::bad $who w $w "is narrower than a dummy pad's contact and via need; least legal value $least um"
    }
    set l     [dict get $params l]
    set least [wlk::cap_l_min_um $w]
    if {$l < $least} {
        wlk::bad $who l $l "is shorter than the dummy pads and the band of a $w um unit need; least legal value $least um"
    }
    set grid [dict get $params grid]
    if {[llength $grid] != 2} { wlk::bad $who grid $grid "is not two counts, rows and columns" }
    set counts [dict get $params counts]
    if {[llength $counts] != [dict get $params groups]} {
        wlk::bad $who counts $counts "holds [llength $counts] counts for [dict get $params groups] groups"
    }
    lassign $grid rows cols
    if {[tcl::mathop::+ {*}$counts] != $rows * $cols} {
        wlk::bad $who counts $counts "does not fill the grid of $rows by $cols units"
    }
    if {[catch {wlk::caparray_rows $counts $cols} msg]} {
        wlk::bad $who counts $counts $msg
    }
    foreach key {net bottom} {
        if {![dict exists $params $key]} { continue }
        if {[regexp {^T[0-9]+$} [dict get $params $key]]} {
            wlk::bad $who $key [dict get $params $key] "is a top-plate port of the array"
        }
    }
}

# ---- Group pattern -------------------------------------------------------------------

# Group of every active row, bottom to top, groups numbered from 1. A
# group fills whole rows, and its rows come in pairs symmetric about
# the centre; one group with an odd number of rows takes the centre row.
proc wlk::caparray_rows {counts cols} {
    set rows {}
    foreach n $counts {
        if {$n % $cols} { error "holds $n, which does not fill whole rows of $cols units" }
        lappend rows [expr {$n / $cols}]
    }
    set odd [lsearch -all [lmap r $rows { expr {$r % 2} }] 1]
    if {[llength $odd] > 1} {
        error "has [llength $odd] groups of an odd number of rows; the pattern can centre one at most"
    }
    set half [lmap g [wlk::deal [lmap r $rows { expr {$r / 2} }]] { expr {$g + 1} }]
    set middle [expr {$odd eq {} ? {} : [expr {$odd + 1}]}]
    return [concat $half $middle [lreverse $half]]
}

# Group of the unit in row i and column j of the whole array, dummy
# ring included; 0 for a dummy.
proc wlk::caparray_group {order i j cols} {
    set rows [llength $order]
    if {$i < 1 || $i > $rows || $j < 1 || $j > $cols} { return 0 }
    return [lindex $order [expr {$i - 1}]]
}

# ---- Drawing -------------------------------------------------------------------------

proc wlk::caparray_draw {params} {
    dict with params {}
    lassign $grid rows cols
    set w_iu   [wlk::to_iu $w]
    set l_iu   [wlk::to_iu $l]
    set gap    [wlk::cap_iu gap]
    set inset  [wlk::cap_iu inset]
    set pad    [wlk::cap_iu pad]
    set band   [wlk::cap_iu band]
    set bct    [wlk::cap_iu band_ct]
    set margin [wlk::cap_iu margin]
    set tw     [wlk::cap_iu track_w]
    set px     [expr {$w_iu + $gap}]
    set py     [expr {$l_iu + $gap}]
    set order  [wlk::caparray_rows $counts $cols]
    set ngroup [llength $counts]
    set bottom [wlk::caparray_bottom $params]

    set shapes {}
    set labels {}
    set dummy_pads {}

    # ---- Units: active units carry a contact strip under their band,
    # dummies a metal4 pad at top and bottom, contacted on its left half
    set ports [lmap g [lsearch -all $counts *] { expr {"T[expr {$g + 1}]"} }]
    for {set i 0} {$i < $rows + 2} {incr i} {
        for {set j 0} {$j < $cols + 2} {incr j} {
            set x [expr {$j * $px}]
            set y [expr {$i * $py}]
            lappend shapes [wlk::shape mimcap $x $y [expr {$x + $w_iu}] [expr {$y + $l_iu}]]
            if {[wlk::caparray_group $order $i $j $cols]} {
                set yc [expr {$y + $l_iu / 2}]
                lappend shapes [wlk::shape mimcc [expr {$x + $inset}] [expr {$yc - $bct}] \
                                                 [expr {$x + $w_iu - $inset}] [expr {$yc + $bct}]]
                continue
            }
            foreach {py1 py2} [list $y [expr {$y + $pad}] [expr {$y + $l_iu - $pad}] [expr {$y + $l_iu}]] {
                lappend shapes [wlk::shape metal4 $x $py1 [expr {$x + $w_iu}] $py2]
                lappend shapes [wlk::cap_pad_cut $x $w_iu $py1 $py2]
                lappend dummy_pads [wlk::cap_pad_via4 $x $w_iu $py1 $py2]
            }
        }
    }

    # ---- Dummy ring joined on metal4 across its gaps
    set top [expr {($rows + 1) * $py}]
    for {set j 0} {$j <= $cols} {incr j} {
        set x2 [expr {$j * $px + $w_iu}]
        lappend shapes [wlk::shape metal4 $x2 [expr {$l_iu - $pad}] [expr {$x2 + $gap}] $l_iu]
        lappend shapes [wlk::shape metal4 $x2 $top [expr {$x2 + $gap}] [expr {$top + $pad}]]
    }
    for {set i 0} {$i <= $rows} {incr i} {
        set y2 [expr {$i * $py + $l_iu}]
        foreach x [list 0 [expr {($cols + 1) * $px}]] {
            lappend shapes [wlk::shape metal4 $x $y2 [expr {$x + $w_iu}] [expr {$y2 + $gap}]]
        }
    }

    # ---- Bottom plate and corner ties to it
    set right [expr {($cols + 1) * $px + $w_iu}]
    set upper [expr {$top + $l_iu}]
    set plate [list [expr {-$margin}] [expr {-$margin}] [expr {$right + $margin}] [expr {$upper + $margin}]]
    if {$bottom eq $net} {
        lappend shapes [list metal3 {*}$plate]
    }
    set tie [wlk::cap_iu tie]
    set c3  [expr {[wlk::rule capm_via3] + $inset}]
    set ties [list [expr {-$tie}] 0 [expr {$inset - $tie}] [expr {-$c3}] \
                   $right [expr {$right + $tie}] [expr {$right + $c3}] [expr {$right + $tie - $inset}]]
    foreach {x1 x2 vx1 vx2} $ties {
        foreach {y1 y2} [list 0 $pad [expr {$upper - $pad}] $upper] {
            lappend shapes [wlk::shape metal4 $x1 $y1 $x2 $y2]
            lappend shapes [wlk::shape via3 $vx1 [expr {$y1 + $inset}] $vx2 [expr {$y2 - $inset}]]
        }
    }

    # ---- Group tracks on metal3 left of the plate, bands over them
    set track_pitch [expr {$tw + max([wlk::rule m3_sp], [wlk::rule m4_sp])}]
    set x_first     [expr {-$margin - [wlk::cap_iu plate_sp] - $tw / 2}]
    set x_outer     [expr {$x_first - ($ngroup - 1) * $track_pitch - $tw / 2}]
    set y_pin       [expr {-$margin - [wlk::cap_iu pin_drop]}]
    set ys {}
    foreach g $order i [lsearch -all $order *] {
        dict lappend ys $g [expr {($i + 1) * $py + $l_iu / 2}]
    }
    for {set g 1} {$g <= $ngroup} {incr g} {
        set xc [expr {$x_first - ($ngroup - $g) * $track_pitch}]
        set yl [dict get $ys $g]
        foreach yc $yl {
            lappend shapes [wlk::shape metal4 [expr {$xc - $tw / 2}] [expr {$yc - $band / 2}] \
                                              [expr {$cols * $px + $w_iu}] [expr {$yc + $band / 2}]]
            lappend shapes {*}[wlk::via via3 $xc $yc]
        }
        set ytop [tcl::mathfunc::max {*}$yl]
        lappend shapes [wlk::shape metal3 [expr {$xc - $tw / 2}] [expr {$y_pin - $tw / 2}] \
                                          [expr {$xc + $tw / 2}] [expr {$ytop + $tw / 2}]]
        set pin [list [expr {$xc - $tw / 2}] [expr {$y_pin - $tw / 2}] [expr {$xc + $tw / 2}] [expr {$y_pin + $tw / 2}]]
        lappend shapes [list metal4 {*}$pin]
        lappend shapes {*}[wlk::via via3 $xc $y_pin]
        lappend labels [list T$g metal4 {*}$pin]
    }

    # ---- Island of the bottom net, framed by the ring net
    # The slot between the plates is centred in the gap, where each
    # edge keeps capm.11 of Magic's deck (1.34 um) from the other
    # plate's units. No metal3 can cross a 2 um gap by that rule, so
    # the island reaches its pin on metal2 under the closed frame.
    set ring_label [wlk::grow $plate [expr {-$margin}]]
    if {$bottom ne $net} {
        set reach  [expr {$gap - [wlk::rule capm_m3_sp]}]
        set island [list [expr {$px - $reach}] [expr {$py - $reach}] \
                         [expr {$cols * $px + $w_iu + $reach}] [expr {$rows * $py + $l_iu + $reach}]]
        lappend shapes [list metal3 {*}$island]
        lassign $plate X1 Y1 X2 Y2
        lassign [wlk::grow $island [expr {$gap - 2 * $reach}]] x1 y1 x2 y2
        lappend shapes [list metal3 $X1 $Y1 $X2 $y1] [list metal3 $X1 $y2 $X2 $Y2] \
                       [list metal3 $X1 $y1 $x1 $y2] [list metal3 $x2 $y1 $X2 $y2]
        set ring_label [list $X1 $y1 $x1 $y2]

        set xb  [expr {$right / 2}]
        set yv  [expr {$py - $reach / 2}]
        set cut [expr {[wlk::rule via2] / 2}]
        set enc [wlk::rule m2_via2_enc1]
        set pin [list [expr {$xb - $tw / 2}] [expr {$y_pin - $tw / 2}] \
                      [expr {$xb + $tw / 2}] [expr {$y_pin + $tw / 2}]]
        lappend shapes [list metal2 {*}[lrange $pin 0 2] [expr {$yv + $cut + $enc}]]
        lappend shapes [list via2 [expr {$xb - $tw / 2 + $enc}] [expr {$yv - $cut}] \
                                  [expr {$xb + $tw / 2 - $enc}] [expr {$yv + $cut}]]
        lappend shapes [list metal3 {*}$pin]
        lappend shapes [list via2 {*}[wlk::grow $pin [expr {-$enc}]]]
        lappend labels [list $bottom metal3 {*}$pin]
        lappend ports $bottom
    }

    # ---- Shield over the plate and the tracks
    if {$shield eq "on"} {
        lassign $plate x1 y1 x2 y2
        lappend shapes [list metal5 $x_outer $y1 $x2 $y2]
        # every dummy pad rises to the shield on its right half
        lappend shapes {*}$dummy_pads
        lappend labels [list $net metal5 {*}[wlk::grow $plate [expr {-$margin}]]]
    } else {
        lappend labels [list $net metal3 {*}$ring_label]
    }

    return [dict create shapes $shapes labels $labels ports [list {*}$ports $net] order $order]
}

# ---- Schematic -----------------------------------------------------------------------

# One instance per unit, top plate first: active units on their group's
# pin and the bottom net, dummies on the ring net at both plates.
proc wlk::caparray_instances {params} {
    dict with params {}
    lassign $grid rows cols
    set order  [wlk::caparray_rows $counts $cols]
    set bottom [wlk::caparray_bottom $params]
    set props [list W [wlk::um_text $w] L [wlk::um_text $l]]
    set out {}
    set k 0
    set d 0
    for {set i 0} {$i < $rows + 2} {incr i} {
        for {set j 0} {$j < $cols + 2} {incr j} {
            set g [wlk::caparray_group $order $i $j $cols]
            if {$g} {
                lappend out [list XC[incr k] [list T$g $bottom] sky130_fd_pr__cap_mim_m3_1 $props]
            } else {
                lappend out [list XD[incr d] [list $net $net] sky130_fd_pr__cap_mim_m3_1 $props]
            }
        }
    }
    return $out
}

# ---- Primitive -----------------------------------------------------------------------

# wlk::caparray PARAMS: writes the array cell and returns its bounding
# box and pins in um.
proc wlk::caparray {params} {
    return [wlk::build_cell caparray $params]
}
