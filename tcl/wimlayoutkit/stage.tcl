# ----------------------------------------------------------------------
# stage.tcl  2gm-C stage, rise and fall forms, with its wells on S
# ----------------------------------------------------------------------
# A series NMOS and PMOS carry the stage current through S, each with
# its bulk on S. The NMOS row stands in an isolated p-well inside a dnw
# ring whose p-well, deep n-well and n-well ring are all on S; the PMOS
# row stands in its own n-well inside an n-tap ring on S. The two
# islands sit side by side, joined on metal1 at their bottom sides.
# Both supplies run across the whole cell on metal3, VDDA above the
# islands and VSS below, so that stages placed in a row join their rails
# by abutment; the follower's drain strap drops onto its own rail, and
# the other rail only passes through.
#
#   form  diode (gate = drain = X)  follower (gate IN)   rail it uses
#   rise  NMOS                      PMOS, drain to VSS   VSS
#   fall  PMOS                      NMOS, drain to VDDA  VDDA
#
# The fall form may take a self-cascode on its follower (cas_w, cas_l):
# each follower finger's drain D feeds cascode fingers of the same width
# between D and VDDA, gates on IN and bulks on S, in the follower's row.

namespace eval wlk {
    # gap between the dnw island's n-well ring and the PMOS n-well,
    # above the spacing of a deep n-well to an unrelated n-well
    variable stage_gap_nm 5000
    # supply rails on metal3 across the cell, and their gap to the islands
    variable stage_rail_nm     800
    variable stage_rail_gap_nm 400
    # most cascode fingers per follower finger
    variable stage_cascode_most 16
}

# ---- Parameters ----------------------------------------------------------------

proc wlk::stage_spec {params} {
    set w [wlk::size_range w]
    set l [wlk::size_range l]
    set spec [list \
        {cell       cell} \
        {kit        kit} \
        {form       enum   {rise fall}} \
        [list w_n   length $w] \
        [list l_n   length $l] \
        [list w_p   length $w] \
        [list l_p   length $l] \
        {nf         count  {1 32}} \
        {dummies    count  {1 4}} \
        {ring_width length {0.41 2}}]
    if {[wlk::stage_has_cascode $params]} {
        lappend spec [list cas_w length $w] [list cas_l length $l]
    }
    return $spec
}

# 1 where the dict names either key of the follower's cascode, which
# then needs both.
proc wlk::stage_has_cascode {params} {
    if {[catch {expr {[dict exists $params cas_w] || [dict exists $params cas_l]}} has]} { return 0 }
    return $has
}

proc wlk::stage_check {params} {
    variable stage_cascode_most
    set who wlk::stage
    wlk::check_params $who [wlk::stage_spec $params] $params
    if {![wlk::stage_has_cascode $params]} { return }
    dict with params {}
    if {$form ne "fall"} {
        wlk::bad $who cas_w $cas_w "is for the fall form only; the rise form's follower has no cascode"
    }
    if {$cas_w < $w_n} {
        wlk::bad $who cas_w $cas_w "is narrower than the follower's w_n ($w_n um)"
    }
    if {[wlk::to_iu $cas_w] % [wlk::to_iu $w_n]} {
        wlk::bad $who cas_w $cas_w "is not a whole multiple of w_n ($w_n um); the cascode's fingers share the follower's diffusion width"
    }
    if {[wlk::stage_cascode_count $params] > $stage_cascode_most} {
        wlk::bad $who cas_w $cas_w "is more than $stage_cascode_most times w_n ($w_n um)"
    }
    if {$cas_l > $l_n} {
        wlk::bad $who cas_l $cas_l "is longer than the follower's l_n ($l_n um)"
    }
}

# Cascode fingers per follower finger, 0 without a cascode.
proc wlk::stage_cascode_count {params} {
    if {![wlk::stage_has_cascode $params]} { return 0 }
    return [expr {[wlk::to_iu [dict get $params cas_w]] / [wlk::to_iu [dict get $params w_n]]}]
}

# Rail, and the gate and drain nets of the NMOS (N) and PMOS (P) rows.
proc wlk::stage_nets {form} {
    if {$form eq "rise"} {
        return {rail VSS gate {N X P IN} drain {N X P VSS}}
    }
    return {rail VDDA gate {N IN P X} drain {N VDDA P X}}
}

# ---- Drawing -------------------------------------------------------------------

# Row-cell spec of one island, N (the NMOS) or P, with its fingers
# folded into k fingers of width fw (internal units).
proc wlk::stage_island {params dev k fw} {
    dict with params {}
    set nets  [wlk::stage_nets $form]
    set gate  [dict get $nets gate $dev]
    set drain [dict get $nets drain $dev]
    set l     [expr {$dev eq "N" ? $l_n : $l_p}]
    set spec  [dict create \
        type [expr {$dev eq "N" ? "nfet" : "pfet"}] w $fw dummies $dummies \
        ring [expr {$dev eq "N" ? "dnw" : "ntap"}] ring_width [wlk::to_iu $ring_width] \
        net S well [expr {$dev eq "N" ? "S" : {}}] ports [list $gate $drain S]]
    set count [wlk::stage_cascode_count $params]
    if {$dev eq "N" && $count > 0} {
        set row [wlk::stage_cascode_row [expr {$nf * $k}] $count [wlk::to_iu $l] [wlk::to_iu $cas_l]]
        return [dict merge $spec [dict create \
            rows [list $row] level {N 0 C 0} straps [list [list $gate -60 {N C}]] \
            buses [list $drain D S] inner {D}]]
    }
    set row [wlk::row_spec [lrepeat [expr {$nf * $k}] $dev] [wlk::to_iu $l] [list $dev $drain] S]
    return [dict merge $spec [dict create \
        rows [list $row] level [list $dev 0] straps [list [list $gate -60 $dev]] buses [list $drain S]]]
}

# Row spec {gates nets} of the fall form's follower with its cascode:
# each follower finger N runs from S to D, and its count cascode fingers
# C alternate between D and VDDA strips beyond it. Units alternate
# mirrored and plain, so that neighbours share S or their outer strip.
proc wlk::stage_cascode_row {fingers count l_iu cas_iu} {
    set unit_gates [list [list N $l_iu]]
    set unit_nets  {S D}
    for {set i 0} {$i < $count} {incr i} {
        lappend unit_gates [list C $cas_iu]
        lappend unit_nets [expr {$i % 2 ? "D" : "VDDA"}]
    }
    set gates {}
    set nets  {}
    for {set f 0} {$f < $fingers} {incr f} {
        set g [expr {$f % 2 ? $unit_gates : [lreverse $unit_gates]}]
        set n [expr {$f % 2 ? $unit_nets : [lreverse $unit_nets]}]
        lappend gates {*}$g
        lappend nets {*}[expr {$f == 0 ? $n : [lrange $n 1 end]}]
    }
    return [list $gates $nets]
}

# Fold {k width stripes} of each island of a checked stage, N then P.
proc wlk::stage_plan {params} {
    return [lmap dev {N P} key {w_n w_p} {
        wlk::rowcell_plan [list wlk::stage_island $params $dev] [wlk::to_iu [dict get $params $key]]
    }]
}

# Row-cell specs of the two islands, NMOS first.
proc wlk::stage_islands {params} {
    return [lmap dev {N P} plan [wlk::stage_plan $params] {
        lassign $plan k fw
        wlk::stage_island $params $dev $k $fw
    }]
}

proc wlk::stage_draw {params {islands {}}} {
    variable stage_gap_nm
    variable stage_rail_nm
    variable stage_rail_gap_nm
    if {$islands eq {}} { set islands [wlk::stage_islands $params] }
    lassign [lmap spec $islands { wlk::rowcell_draw $spec }] nd pd

    # PMOS island to the right, its metal1 loop level with the NMOS one
    set n_shapes [dict get $nd shapes]
    set p_shapes [dict get $pd shapes]
    lassign [wlk::shapes_bbox $n_shapes] nx1 ny1 nx2 ny2
    lassign [wlk::shapes_bbox $n_shapes metal1] nm1x1 nm1y1 nm1x2
    lassign [wlk::shapes_bbox $p_shapes] px1
    lassign [wlk::shapes_bbox $p_shapes metal1] pm1x1 pm1y1
    set dx [expr {$nx2 + $stage_gap_nm / $wlk::rule_nm(grid) - $px1}]
    set dy [expr {$nm1y1 - $pm1y1}]
    set shapes $n_shapes
    lappend shapes {*}[wlk::shapes_move $p_shapes $dx $dy]

    # S joins the two ring loops along their bottom sides
    set band [expr {[wlk::rule ct] + 2 * [wlk::ring_m1_enc]}]
    set bar  [wlk::shape metal1 [expr {$nm1x2 - $band}] $nm1y1 \
                                [expr {$pm1x1 + $dx + $band}] [expr {$nm1y1 + $band}]]
    lappend shapes $bar

    # labels: the PMOS island's S ring label is dropped, one is enough;
    # the follower's drain strap is found by its label, which the rails
    # replace
    set rail   [dict get [wlk::stage_nets [dict get $params form]] rail]
    set p_labs [lsearch -all -inline -not -exact -index 0 [dict get $pd labels] S]
    set labels {}
    set strap  {}
    foreach lab [list {*}[dict get $nd labels] {*}[wlk::labels_move $p_labs $dx $dy]] {
        if {[lindex $lab 0] eq $rail} {
            set strap [lrange $lab 2 5]
        } else {
            lappend labels $lab
        }
    }

    # ---- Supply rails across the cell, the strap run onto its own
    lassign [wlk::shapes_bbox $shapes] bx1 by1 bx2 by2
    set rw  [expr {$stage_rail_nm / $wlk::rule_nm(grid)}]
    set gap [expr {$stage_rail_gap_nm / $wlk::rule_nm(grid)}]
    set rails [dict create \
        VDDA [list $bx1 [expr {$by2 + $gap}] $bx2 [expr {$by2 + $gap + $rw}]] \
        VSS  [list $bx1 [expr {$by1 - $gap - $rw}] $bx2 [expr {$by1 - $gap}]]]
    dict for {n box} $rails {
        lappend shapes [list metal3 {*}$box]
        lappend labels [list $n metal3 {*}$box]
    }
    lassign $strap sx1 sy1 sx2 sy2
    lassign [dict get $rails $rail] -  ry1 -  ry2
    lappend shapes [wlk::shape metal3 $sx1 [expr {min($sy1, $ry1)}] $sx2 [expr {max($sy2, $ry2)}]]
    return [dict create shapes $shapes labels $labels ports {IN X VDDA VSS S} bar $bar]
}

# ---- Schematic -----------------------------------------------------------------

# One instance per finger of both rows, dummies included, bulks on S,
# each finger of the dict folded as wlk::stage_plan folds it.
proc wlk::stage_instances {params} {
    set plans [wlk::stage_plan $params]
    dict with params {}
    set nets [wlk::stage_nets $form]
    set out {}
    foreach dev {N P} type {nfet pfet} plan $plans l [list $l_n $l_p] {
        lassign $plan k fw
        if {$dev eq "N" && [wlk::stage_cascode_count $params] > 0} {
            set spec [wlk::stage_island $params N $k $fw]
            lappend out {*}[wlk::stage_cascode_instances [lindex [dict get $spec rows] 0] \
                                [wlk::to_um $fw] $dummies]
            continue
        }
        lappend out {*}[wlk::row_instances $type [wlk::to_um $fw] $l [list [lrepeat [expr {$nf * $k}] $dev]] \
                            [list $dev [dict get $nets drain $dev]] \
                            [list $dev [dict get $nets gate $dev]] S S $dummies D$dev]
    }
    return $out
}

# Instances of the follower's row with its cascode, {gates nets} as
# wlk::stage_cascode_row gives it: each finger on the strips beside it,
# then the dummies at both ends, each as long as its neighbour.
proc wlk::stage_cascode_instances {row w dummies} {
    lassign $row gates nets
    array set lay [wlk::mos_layers nfet]
    set out {}
    set count {}
    foreach g $gates {
        lassign $g dev l
        set pins [expr {$dev eq "N" ? {D IN S S} : {VDDA IN D S}}]
        dict incr count $dev
        lappend out [list X$dev[dict get $count $dev] $pins $lay(model) \
                          [list L [wlk::um_text [wlk::to_um $l]] W [wlk::um_text $w]]]
    }
    foreach end [list [lindex $nets 0] [lindex $nets end]] l [list [lindex $gates 0 1] [lindex $gates end 1]] {
        for {set k 0} {$k < $dummies} {incr k} {
            set d [expr {$k == 0 ? $end : "S"}]
            dict incr count DN
            lappend out [list XDN[dict get $count DN] [list $d S S S] $lay(model) \
                              [list L [wlk::um_text [wlk::to_um $l]] W [wlk::um_text $w]]]
        }
    }
    return $out
}

# ---- Primitive -----------------------------------------------------------------

# wlk::stage PARAMS: writes the stage cell and returns its bounding box
# and pins in um.
proc wlk::stage {params} {
    return [wlk::build_cell stage $params]
}
