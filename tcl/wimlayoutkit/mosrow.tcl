# ----------------------------------------------------------------------
# mosrow.tcl  Finger row of 5 V MOS devices with tied-off dummies
# ----------------------------------------------------------------------
# The row lies on y = 0 to W (the diffusion) and x = 0 to its width.
# Gate contacts sit below the row on numbered levels (0 nearest), and
# source and drain strips carry metal1 columns that the caller takes up
# to its own buses. Every outer strip and every dummy gate is tied on
# local interconnect to the bulk net, for the caller to join to its ring,
# or else to the end strip beside the dummies.

namespace eval wlk {}

# ---- Device types --------------------------------------------------------------

proc wlk::mos_layers {type} {
    switch -- $type {
        nfet { return {diff mvndiff gate mvnmos ct mvndc model sky130_fd_pr__nfet_g5v0d10v5} }
        pfet { return {diff mvpdiff gate mvpmos ct mvpdc model sky130_fd_pr__pfet_g5v0d10v5} }
    }
    error "wlk: no device type '$type'"
}

# ---- Strip nets ----------------------------------------------------------------

# Nets of the strips t0..tn between n active fingers. Fingers alternate
# drain left and drain right, starting with the drain on the left, so
# fingers 2k-1 and 2k share a drain and must be one device; every other
# strip is the common source.
proc wlk::row_strip_nets {fingers drains source} {
    set n [llength $fingers]
    set nets {}
    for {set i 0} {$i <= $n} {incr i} {
        if {$i % 2} { lappend nets $source; continue }
        set left  [expr {$i > 0  ? [lindex $fingers [expr {$i - 1}]] : {}}]
        set right [expr {$i < $n ? [lindex $fingers $i] : {}}]
        if {$left ne {} && $right ne {} && $left ne $right} {
            error "wlk: fingers [expr {$i - 1}] and $i ($left, $right) would share a drain"
        }
        set dev [expr {$right ne {} ? $right : $left}]
        lappend nets [dict get $drains $dev]
    }
    return $nets
}

# ---- Row drawing ----------------------------------------------------------------

# Row spec {gates nets} of fingers of one length l (internal units)
# around a shared source, as wlk::finger_row and wlk::rowcell_draw take.
proc wlk::row_spec {fingers l drains source} {
    return [list [lmap f $fingers { list $f $l }] [wlk::row_strip_nets $fingers $drains $source]]
}

# Row of fingers of one length and the strip nets of a shared source.
proc wlk::mosrow {type w l fingers drains source bulk dummies level} {
    lassign [wlk::row_spec $fingers $l $drains $source] gates nets
    return [wlk::finger_row $type $w $gates $nets $bulk $dummies $level]
}

# Returns a dict:
#   shapes    every shape of the row
#   strips    {net x1 x2 role} per strip, left to right: the contact
#             column's x extent, and role active, tie (beyond the
#             dummies) or bare (no contact; x1 x2 the strip itself)
#   tie_span  {y1 y2} of the li over each tie strip, for the caller's ties
#   gates     {dev x1 x2 level} per gate, dummies as dev {}
#   width     row width; bottom, the lowest shape
#   levels    y centre of each gate level
# Arguments are in internal units. gates holds {dev l} per active finger,
# nets one net per strip between and beyond them ({} for a bare strip
# inside a series stack), and level maps a device to its gate level.
# A dummy takes the length of the active finger next to it. With tie
# end, the dummies at each end lie on the net of the first or the last
# strip, which is joined to them on local interconnect.
proc wlk::finger_row {type w gates nets bulk dummies level {tie bulk}} {
    array set lay [wlk::mos_layers $type]
    set s_in   [expr {2 * [wlk::rule ct_gate] + [wlk::rule ct]}]
    set s_end  [expr {[wlk::rule ct_gate] + [wlk::rule ct] + [wlk::rule ct_diff_enc1]}]
    set s_bare [wlk::rule poly_sp]
    set ct     [wlk::rule ct]
    set encv   [wlk::rule ct_diff_enc1]
    set liext  [wlk::rule li_ct_enc1]

    # Gate levels below the diffusion
    set pc_top  [expr {-[wlk::rule pc_pdiff]}]
    # a via1 pad on one level keeps metal1 spacing to the next level's bus
    set pitch   [expr {([wlk::rule via1] + 2 * [wlk::rule via1_enc1]) / 2 \
                       + ([wlk::rule mcon] + 2 * [wlk::rule m1_mcon_enc]) / 2 \
                       + [wlk::rule m1_sp] + 5}]
    set nlevel  [expr {[tcl::mathfunc::max 0 {*}[dict values $level]] + 1}]
    set levels  {}
    for {set k 0} {$k < $nlevel} {incr k} {
        lappend levels [expr {$pc_top - $ct / 2 - $k * $pitch}]
    }

    # Fingers with dummies, and the strip nets around them
    set all  {}
    set nets_all {}
    set l_first [lindex $gates 0 1]
    set l_last  [lindex $gates end 1]
    set n_first [expr {$tie eq "end" ? [lindex $nets 0]   : $bulk}]
    set n_last  [expr {$tie eq "end" ? [lindex $nets end] : $bulk}]
    for {set d 0} {$d < $dummies} {incr d} { lappend all [list {} $l_first]; lappend nets_all $n_first }
    lappend nets_all {*}$nets
    lappend all {*}$gates
    for {set d 0} {$d < $dummies} {incr d} { lappend all [list {} $l_last]; lappend nets_all $n_last }

    # Strip and gate positions
    set shapes {}
    set strips {}
    set gates_out {}
    set x 0
    set ngate [llength $all]
    for {set i 0} {$i <= $ngate} {incr i} {
        set net [lindex $nets_all $i]
        set bare [expr {$net eq {} && $i > 0 && $i < $ngate}]
        set sw [expr {($i == 0 || $i == $ngate) ? $s_end : ($bare ? $s_bare : $s_in)}]
        set x1 $x
        set x2 [expr {$x + $sw}]
        # the contact sits ct_gate from the next gate, or from the last
        if {$bare} {
            set cx1 $x1
            set cx2 $x2
        } elseif {$i == 0} {
            set cx2 [expr {$x2 - [wlk::rule ct_gate]}]
            set cx1 [expr {$cx2 - $ct}]
        } else {
            set cx1 [expr {$x1 + [wlk::rule ct_gate]}]
            set cx2 [expr {$cx1 + $ct}]
        }
        set role [expr {$bare ? "bare" : (($i < $dummies || $i > $ngate - $dummies) ? "tie" : "active")}]
        lappend strips [list $net $cx1 $cx2 $role]
        set x $x2
        if {$i < $ngate} {
            lassign [lindex $all $i] dev l
            set lv  [expr {$dev eq {} ? 0 : [dict get $level $dev]}]
            lappend gates_out [list $dev $x [expr {$x + $l}] $lv]
            set x [expr {$x + $l}]
        }
    }
    set width $x

    # Diffusion, gates and poly
    lappend shapes [wlk::shape $lay(diff) 0 0 $width $w]
    set bottom 0
    foreach g $gates_out {
        lassign $g dev gx1 gx2 lv
        set l  [expr {$gx2 - $gx1}]
        set yc [lindex $levels $lv]
        set pcx1 [expr {$gx1 + ($l - $ct) / 2}]
        set pcx2 [expr {$pcx1 + $ct}]
        set pcy1 [expr {$yc - $ct / 2}]
        set pcy2 [expr {$pcy1 + $ct}]
        set pbot [expr {$pcy1 - [wlk::rule pc_poly_enc1]}]
        lappend shapes [wlk::shape $lay(gate) $gx1 0 $gx2 $w]
        lappend shapes [wlk::shape poly $gx1 $w $gx2 [expr {$w + [wlk::rule poly_ext]}]]
        lappend shapes [wlk::shape poly $gx1 $pbot $gx2 0]
        lappend shapes [wlk::shape pc $pcx1 $pcy1 $pcx2 $pcy2]
        lappend shapes [wlk::shape li $pcx1 [expr {$pcy1 - $liext}] $pcx2 [expr {$pcy2 + $liext}]]
        if {$dev ne {}} {
            lappend shapes [wlk::shape mcon $pcx1 $pcy1 $pcx2 $pcy2]
        }
        set bottom [expr {min($bottom, $pbot, $pcy1 - $liext)}]
    }

    # Strip contacts and columns; tie strips carry li down to the dummy
    # bar, and with tie end so do the end strips beside the dummies
    set yc0      [lindex $levels 0]
    set tie_span [list [expr {$yc0 - $ct / 2}] [expr {$w - $encv + $liext}]]
    set ends     [expr {$tie eq "end" ? [list $dummies [expr {$ngate - $dummies}]] : {}}]
    foreach s $strips i [lsearch -all $strips *] {
        lassign $s net cx1 cx2 role
        if {$role eq "bare"} { continue }
        lappend shapes [wlk::shape $lay(ct) $cx1 $encv $cx2 [expr {$w - $encv}]]
        if {$role eq "tie"} {
            lappend shapes [wlk::shape li $cx1 [lindex $tie_span 0] $cx2 [lindex $tie_span 1]]
        } else {
            set li_y1 [expr {$i in $ends ? [lindex $tie_span 0] : $encv - $liext}]
            lappend shapes [wlk::shape li $cx1 $li_y1 $cx2 [expr {$w - $encv + $liext}]]
            lappend shapes [wlk::shape mcon $cx1 $encv $cx2 [expr {$w - $encv}]]
            lassign [wlk::strip_metal $cx1 $cx2] mx1 mx2
            lappend shapes [wlk::shape metal1 $mx1 0 $mx2 $w]
        }
    }

    # Dummy gates joined to their outer strips on local interconnect
    foreach side {left right} {
        set dum [expr {$side eq "left" ? [lrange $gates_out 0 [expr {$dummies - 1}]] \
                                       : [lrange $gates_out end-[expr {$dummies - 1}] end]}]
        set xs {}
        foreach g $dum {
            lassign $g dev gx1 gx2
            set l [expr {$gx2 - $gx1}]
            lappend xs [expr {$gx1 + ($l - $ct) / 2}] [expr {$gx1 + ($l - $ct) / 2 + $ct}]
        }
        if {$side eq "left"} {
            lappend xs [lindex $strips 0 1]
            if {$tie eq "end"} { lappend xs [lindex $strips $dummies 2] }
        } else {
            lappend xs [lindex $strips end 2]
            if {$tie eq "end"} { lappend xs [lindex $strips end-$dummies 1] }
        }
        lappend shapes [wlk::shape li [tcl::mathfunc::min {*}$xs] [expr {$yc0 - $ct / 2}] \
                                      [tcl::mathfunc::max {*}$xs] [expr {$yc0 + $ct / 2}]]
    }

    return [dict create shapes $shapes strips $strips gates $gates_out width $width \
                        bottom $bottom levels $levels tie_span $tie_span]
}

# Metal1 column over a strip's contacts, wide enough to take a via1.
proc wlk::strip_metal {cx1 cx2} {
    set grow [expr {([wlk::rule via1] - [wlk::rule ct]) / 2}]
    return [list [expr {$cx1 - $grow}] [expr {$cx2 + $grow}]]
}
