# ----------------------------------------------------------------------
# caparray.tcl  MIM unit-capacitor array with dummy ring and met5 shield
# ----------------------------------------------------------------------
# Units of sky130_fd_pr__cap_mim_m3_1 stand on one metal3 bottom plate
# at the ring net. Given a bottom net of their own, the active units
# stand on a metal3 island inside a frame at the ring net that carries
# the dummies, and the island reaches its pin at the cell's foot on
# metal2 under the frame. Given a bottom net for each group, every
# active unit stands on an island of its own, which a via2 joins to a
# metal2 rail of its net under the row; the rails end on metal3 trunks
# right of the frame. Groups that fill whole rows take rows symmetric
# about the centre row, and other groups take units in pairs symmetric
# about the centre, so that every group's centroid is the array's
# centre. In each row one metal4 band for each group present joins
# that group's top plates, leaves the array at the left and drops
# through a via3 to its group's metal3 track; the tracks stand side by
# side left of the bottom plate and end in metal4 pins below it. A ring
# of dummy units has its top plates on metal4 pads above and below the
# bands, joined around the ring, tied down to the bottom plate at the
# corners and, with the shield, up to the metal5 shield that covers the
# bottom plate and the tracks. Units left over are dummies at the
# grid's corners, joined to the ring.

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
        rail_w      400
        rail_sp     200
    }
}

interp alias {} wlk::cap_iu {} wlk::table_iu cap_nm

# Least unit side (um) along y: two dummy pads, the bands of a row, and
# metal4 spacing between them. Units of w (um) at m4_wide or more join
# their dummy pads into columns of wide metal4, which keep the wide
# spacing; bands of 2 um keep the plain spacing between them.
proc wlk::cap_l_min_um {{w 0} {bands 1}} {
    variable cap_nm
    set sp [expr {$w * 1000 >= $wlk::rule_nm(m4_wide) ? "m4_sp_wide" : "m4_sp"}]
    set stack [expr {$bands * $cap_nm(band) + ($bands - 1) * $wlk::rule_nm(m4_sp)}]
    return [expr {(2 * $cap_nm(pad) + $stack + 2 * $wlk::rule_nm($sp)) / 1000.0}]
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
    foreach {key kind} {bottom net bottoms nets} {
        if {[catch {dict exists $params $key} has] == 0 && $has} {
            lappend spec [list $key $kind]
        }
    }
    return $spec
}

# Bottom-plate net of each group: the key bottoms, else the key bottom
# for every group, else the ring net.
proc wlk::caparray_bottoms {params} {
    if {[dict exists $params bottoms]} { return [dict get $params bottoms] }
    set net [dict get $params net]
    if {[dict exists $params bottom]} { set net [dict get $params bottom] }
    return [lrepeat [llength [dict get $params counts]] $net]
}

# How the bottom plates are drawn: one plate on the ring net (plate),
# one island of the bottom net (island), or an island for each unit
# (units), which per-group nets and units left over at the corners need.
proc wlk::caparray_plates {params} {
    set net [dict get $params net]
    if {[lsort -unique [wlk::caparray_bottoms $params]] eq [list $net]} { return plate }
    lassign [dict get $params grid] rows cols
    if {[dict exists $params bottoms] || [tcl::mathop::+ {*}[dict get $params counts]] != $rows * $cols} {
        return units
    }
    return island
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
    set groups [dict get $params groups]
    if {[llength $counts] != $groups} {
        wlk::bad $who counts $counts "holds [llength $counts] counts for $groups groups"
    }
    lassign $grid rows cols
    set sum [tcl::mathop::+ {*}$counts]
    if {$sum > $rows * $cols} {
        wlk::bad $who counts $counts "holds $sum units, more than the grid of $rows by $cols units"
    }
    if {[catch {wlk::caparray_pattern $counts $rows $cols} pattern]} {
        wlk::bad $who counts $counts $pattern
    }
    if {[dict exists $params bottoms]} {
        set bottoms [dict get $params bottoms]
        if {[dict exists $params bottom]} {
            wlk::bad $who bottoms $bottoms "is given beside bottom; an array takes one or the other"
        }
        if {[llength $bottoms] != $groups} {
            wlk::bad $who bottoms $bottoms "holds [llength $bottoms] nets for $groups groups"
        }
        foreach b $bottoms {
            if {[regexp {^T[0-9]+$} $b]} {
                wlk::bad $who bottoms $bottoms "holds $b, a top-plate port of the array"
            }
        }
    }
    foreach key {net bottom} {
        if {![dict exists $params $key]} { continue }
        if {[regexp {^T[0-9]+$} [dict get $params $key]]} {
            wlk::bad $who $key [dict get $params $key] "is a top-plate port of the array"
        }
    }

    # a row of several groups stacks their bands
    set bands [tcl::mathfunc::max {*}[lmap row $pattern { llength [wlk::caparray_row_groups $row] }]]
    set least [wlk::cap_l_min_um $w $bands]
    if {$l < $least} {
        wlk::bad $who l $l "is shorter than the dummy pads and the $bands bands of a row of $bands groups need; least legal value $least um"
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

# Group of every active unit by rows, bottom to top, 0 for a unit left
# over. Units left over are dummies at the grid's corners, in opposite
# pairs. The others are taken in pairs symmetric about the centre, from
# the centre outward, and a group of an odd count takes the centre unit
# of a grid of odd sides. The groups of the least count take the pairs
# nearest the centre, and groups of equal count take theirs in turn:
# each pair goes to the group with the fewest units beside it, then to
# the group with most units still to place, then to the first. Two
# groups of equal count then alternate like the squares of a chessboard.
proc wlk::caparray_units {counts rows cols} {
    set spare [expr {$rows * $cols - [tcl::mathop::+ {*}$counts]}]
    set most  [expr {$rows > 1 && $cols > 1 ? 4 : ($rows * $cols > 1 ? 2 : 0)}]
    if {$spare % 2 || $spare > $most} {
        error "leaves $spare of the $rows by $cols units over; the pattern takes 0, 2 or 4 over\
               as dummies at the grid's corners, at most $most here"
    }
    set odd [lsearch -all [lmap n $counts { expr {$n % 2} }] 1]
    if {$odd ne {} && !($rows % 2 && $cols % 2)} {
        set g [lindex $odd 0]
        error "gives group [expr {$g + 1}] an odd count of [lindex $counts $g], which cannot be centred\
               in a grid of an even number of rows or columns"
    }
    if {[llength $odd] > 1} {
        error "has [llength $odd] groups of an odd count; the pattern can centre one at most, on the centre unit"
    }

    # corners left over, and the centre unit
    array set at {}
    foreach corner [lrange [list 1,1 $rows,$cols 1,$cols $rows,1] 0 [expr {$spare - 1}]] {
        set at($corner) 0
    }
    set left [lmap n $counts { expr {$n / 2} }]
    if {$odd ne {}} {
        set at([expr {($rows + 1) / 2}],[expr {($cols + 1) / 2}]) [expr {$odd + 1}]
    }

    # symmetric pairs, nearest the centre first
    set pairs {}
    for {set i 1} {$i <= $rows} {incr i} {
        for {set j 1} {$j <= $cols} {incr j} {
            set mi [expr {$rows + 1 - $i}]
            set mj [expr {$cols + 1 - $j}]
            if {[info exists at($i,$j)] || ($i - 1) * $cols + $j >= ($mi - 1) * $cols + $mj} { continue }
            set d2 [expr {(2 * $i - $rows - 1) ** 2 + (2 * $j - $cols - 1) ** 2}]
            lappend pairs [list $d2 $i $j $mi $mj]
        }
    }

    foreach pair [lsort -integer -index 0 $pairs] {
        lassign $pair - i j mi mj
        set least {}
        foreach n $counts k $left {
            if {$k > 0 && ($least eq {} || $n < $least)} { set least $n }
        }
        set best {}
        foreach n $counts k $left g [lsearch -all $counts *] {
            if {$k == 0 || $n != $least} { continue }
            incr g
            set beside 0
            foreach {a b} [list $i $j $mi $mj] {
                foreach {da db} {1 0 -1 0 0 1 0 -1} {
                    set key [expr {$a + $da}],[expr {$b + $db}]
                    if {[info exists at($key)] && $at($key) == $g} { incr beside }
                }
            }
            if {$best eq {} || $beside < [lindex $best 0] ||
                ($beside == [lindex $best 0] && $k > [lindex $best 1])} {
                set best [list $beside $k $g]
            }
        }
        set g [lindex $best 2]
        set at($i,$j)   $g
        set at($mi,$mj) $g
        lset left [expr {$g - 1}] [expr {[lindex $left [expr {$g - 1}]] - 1}]
    }

    set out {}
    for {set i 1} {$i <= $rows} {incr i} {
        set row {}
        for {set j 1} {$j <= $cols} {incr j} { lappend row $at($i,$j) }
        lappend out $row
    }
    return $out
}

# Group of every active unit by rows, bottom to top: whole rows where
# every group fills whole rows of the grid and the row pattern holds,
# else the unit pattern.
proc wlk::caparray_pattern {counts rows cols} {
    if {[tcl::mathop::+ {*}$counts] == $rows * $cols && ![catch {wlk::caparray_rows $counts $cols} order]} {
        return [lmap g $order { lrepeat $cols $g }]
    }
    return [wlk::caparray_units $counts $rows $cols]
}

# Groups of one row of the pattern, in order, dummies left out.
proc wlk::caparray_row_groups {row} {
    return [lsearch -all -inline -not -exact [lsort -integer -unique $row] 0]
}

# Group of the unit in row i and column j of the whole array, dummy
# ring included; 0 for a dummy.
proc wlk::caparray_group {pattern i j} {
    set rows [llength $pattern]
    set cols [llength [lindex $pattern 0]]
    if {$i < 1 || $i > $rows || $j < 1 || $j > $cols} { return 0 }
    return [lindex $pattern [expr {$i - 1}] [expr {$j - 1}]]
}

# Offset from the middle of the b-th of k items stacked at a pitch.
proc wlk::cap_stack {b k pitch} {
    return [expr {(2 * $b - $k + 1) * $pitch / 2}]
}

# ---- Drawing -------------------------------------------------------------------------

proc wlk::caparray_draw {params} {
    dict with params {}
    lassign $grid rows cols
    set w_iu    [wlk::to_iu $w]
    set l_iu    [wlk::to_iu $l]
    set gap     [wlk::cap_iu gap]
    set inset   [wlk::cap_iu inset]
    set pad     [wlk::cap_iu pad]
    set band    [wlk::cap_iu band]
    set bct     [wlk::cap_iu band_ct]
    set margin  [wlk::cap_iu margin]
    set tw      [wlk::cap_iu track_w]
    set px      [expr {$w_iu + $gap}]
    set py      [expr {$l_iu + $gap}]
    set pattern [wlk::caparray_pattern $counts $rows $cols]
    set ngroup  [llength $counts]
    set plates  [wlk::caparray_plates $params]
    set nets    [wlk::caparray_bottoms $params]
    set bottom  [lindex $nets 0]
    set pitch   [expr {$band + [wlk::rule m4_sp]}]

    # band of each group in each row, by its middle
    set bands {}
    for {set i 1} {$i <= $rows} {incr i} {
        set here [wlk::caparray_row_groups [lindex $pattern [expr {$i - 1}]]]
        foreach g $here b [lsearch -all $here *] {
            dict set bands $i $g [expr {$i * $py + $l_iu / 2 + [wlk::cap_stack $b [llength $here] $pitch]}]
        }
    }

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
            set g [wlk::caparray_group $pattern $i $j]
            if {$g} {
                set yc [dict get $bands $i $g]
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

    # units left over at the corners join the ring below or above them
    foreach spare [wlk::caparray_spares $pattern] {
        lassign $spare i j
        set x [expr {$j * $px}]
        if {$i == 1} {
            lappend shapes [wlk::shape metal4 $x [expr {$l_iu - $pad}] [expr {$x + $w_iu}] [expr {$py + $pad}]]
        } else {
            lappend shapes [wlk::shape metal4 $x [expr {$i * $py + $l_iu - $pad}] [expr {$x + $w_iu}] [expr {$top + $pad}]]
        }
    }

    # ---- Bottom plate and corner ties to it
    set right [expr {($cols + 1) * $px + $w_iu}]
    set upper [expr {$top + $l_iu}]
    set plate [list [expr {-$margin}] [expr {-$margin}] [expr {$right + $margin}] [expr {$upper + $margin}]]
    if {$plates eq "plate"} {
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
    for {set g 1} {$g <= $ngroup} {incr g} {
        set xc [expr {$x_first - ($ngroup - $g) * $track_pitch}]
        set yl {}
        dict for {i here} $bands {
            if {[dict exists $here $g]} { lappend yl [dict get $here $g] }
        }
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
    if {$plates ne "plate"} {
        set reach  [expr {$gap - [wlk::rule capm_m3_sp]}]
        set island [list [expr {$px - $reach}] [expr {$py - $reach}] \
                         [expr {$cols * $px + $w_iu + $reach}] [expr {$rows * $py + $l_iu + $reach}]]
        if {$plates eq "island"} {
            lappend shapes [list metal3 {*}$island]
        }
        lassign $plate X1 Y1 X2 Y2
        lassign [wlk::grow $island [expr {$gap - 2 * $reach}]] x1 y1 x2 y2
        lappend shapes [list metal3 $X1 $Y1 $X2 $y1] [list metal3 $X1 $y2 $X2 $Y2] \
                       [list metal3 $X1 $y1 $x1 $y2] [list metal3 $x2 $y1 $X2 $y2]
        set ring_label [list $X1 $y1 $x1 $y2]
    }
    if {$plates eq "island"} {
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
    if {$plates eq "units"} {
        set drawn [wlk::caparray_islands $params $pattern $plate $y_pin]
        lappend shapes {*}[dict get $drawn shapes]
        lappend labels {*}[dict get $drawn labels]
        lappend ports  {*}[dict get $drawn ports]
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

    return [dict create shapes $shapes labels $labels ports [list {*}$ports $net] pattern $pattern]
}

# Row and column of every unit left over, in the whole array's count.
proc wlk::caparray_spares {pattern} {
    set out {}
    foreach row $pattern i [lsearch -all $pattern *] {
        foreach j [lsearch -all -exact $row 0] { lappend out [list [expr {$i + 1}] [expr {$j + 1}]] }
    }
    return $out
}

# ---- Islands of one unit each ----------------------------------------------------------

# Metal3 under every active unit, each island joined by a via2 beside
# its unit to a metal2 rail of its net under the row. The rails of a
# net end on its metal3 trunk right of the frame, which ends in the
# net's pin at the cell's foot; a rail of the ring net ends in a via2
# up into the frame. Units left over stand on the frame, which reaches
# in to them. Returns shapes, labels and the bottom nets' ports.
proc wlk::caparray_islands {params pattern plate y_pin} {
    dict with params {}
    lassign $grid rows cols
    set w_iu    [wlk::to_iu $w]
    set l_iu    [wlk::to_iu $l]
    set gap     [wlk::cap_iu gap]
    set tw      [wlk::cap_iu track_w]
    set rail    [wlk::cap_iu rail_w]
    set pitch   [expr {$rail + [wlk::cap_iu rail_sp]}]
    set px      [expr {$w_iu + $gap}]
    set py      [expr {$l_iu + $gap}]
    set reach   [expr {$gap - [wlk::rule capm_m3_sp]}]
    set bottoms [wlk::caparray_bottoms $params]
    set order {}
    foreach b $bottoms {
        if {$b ne $net && $b ni $order} { lappend order $b }
    }
    lassign $plate X1 Y1 X2 Y2
    set x_trunk     [expr {$X2 + [wlk::cap_iu plate_sp] + $tw / 2}]
    set trunk_pitch [expr {$tw + [wlk::rule m3_sp]}]
    set x_margin    [expr {$X2 - ($X2 - $px * ($cols + 1) - $w_iu) / 2}]
    set via_x       [expr {-[wlk::rule capm_via2] - [wlk::rule via2] / 2}]

    # rails of each row, the vias of its units, and their islands
    set shapes {}
    set ends {}
    for {set i 1} {$i <= $rows} {incr i} {
        set row     [lindex $pattern [expr {$i - 1}]]
        set y       [expr {$i * $py}]
        set present [lmap g [wlk::caparray_row_groups $row] { lindex $bottoms [expr {$g - 1}] }]
        set here {}
        foreach b [concat $order [list $net]] {
            if {$b in $present} { lappend here $b }
        }
        foreach b $here k [lsearch -all $here *] {
            set yr [expr {$y + $l_iu / 2 + [wlk::cap_stack $k [llength $here] $pitch]}]
            if {$b eq $net} {
                set xe $x_margin
            } else {
                set xe [expr {$x_trunk + [lsearch -exact $order $b] * $trunk_pitch}]
                dict lappend ends $b $yr
            }
            lappend shapes [wlk::shape metal2 [expr {$px - $reach}] [expr {$yr - $rail / 2}] $xe [expr {$yr + $rail / 2}]]
            lappend shapes {*}[wlk::via via2 $xe $yr]
            foreach g $row j [lsearch -all $row *] {
                if {$g == 0 || [lindex $bottoms [expr {$g - 1}]] ne $b} { continue }
                lappend shapes {*}[wlk::via via2 [expr {($j + 1) * $px + $via_x}] $yr]
            }
        }
        foreach g $row j [lsearch -all $row *] {
            if {$g == 0} { continue }
            set x [expr {($j + 1) * $px}]
            lappend shapes [list metal3 {*}[wlk::grow [list $x $y [expr {$x + $w_iu}] [expr {$y + $l_iu}]] $reach]]
        }
    }

    # the frame reaches in to the units left over
    foreach spare [wlk::caparray_spares $pattern] {
        lassign $spare i j
        set x [expr {$j * $px}]
        set y [expr {$i * $py}]
        lappend shapes [list metal3 \
            [expr {$j == 1     ? $x - $gap : $x - $reach}] [expr {$i == 1     ? $y - $gap : $y - $reach}] \
            [expr {$j == $cols ? $x + $w_iu + $gap : $x + $w_iu + $reach}] \
            [expr {$i == $rows ? $y + $l_iu + $gap : $y + $l_iu + $reach}]]
    }

    # trunks and pins
    set labels {}
    foreach b $order k [lsearch -all $order *] {
        set xc [expr {$x_trunk + $k * $trunk_pitch}]
        set ytop [tcl::mathfunc::max {*}[dict get $ends $b]]
        lappend shapes [wlk::shape metal3 [expr {$xc - $tw / 2}] [expr {$y_pin - $tw / 2}] \
                                          [expr {$xc + $tw / 2}] [expr {$ytop + $tw / 2}]]
        lappend labels [list $b metal3 [expr {$xc - $tw / 2}] [expr {$y_pin - $tw / 2}] \
                                       [expr {$xc + $tw / 2}] [expr {$y_pin + $tw / 2}]]
    }
    return [dict create shapes $shapes labels $labels ports $order]
}

# ---- Schematic -----------------------------------------------------------------------

# One instance per unit, top plate first: active units on their group's
# pin and bottom net, dummies on the ring net at both plates.
proc wlk::caparray_instances {params} {
    dict with params {}
    lassign $grid rows cols
    set pattern [wlk::caparray_pattern $counts $rows $cols]
    set nets    [wlk::caparray_bottoms $params]
    set props   [list W [wlk::um_text $w] L [wlk::um_text $l]]
    set out {}
    set k 0
    set d 0
    for {set i 0} {$i < $rows + 2} {incr i} {
        for {set j 0} {$j < $cols + 2} {incr j} {
            set g [wlk::caparray_group $pattern $i $j]
            if {$g} {
                lappend out [list XC[incr k] [list T$g [lindex $nets [expr {$g - 1}]]] sky130_fd_pr__cap_mim_m3_1 $props]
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
