# ----------------------------------------------------------------------
# pair.tcl  Matched common-centroid pair inside a guard ring
# ----------------------------------------------------------------------
# Devices A and B share the source S. Gates come out on metal2 at the
# left (GA, GB), drains and source on metal3 at the right (DA, DB, S).
# Where the ring net is S, the source buses drop onto the ring instead.

namespace eval wlk {
    variable pair_ports  {DA GA DB GB S}
    variable pair_drains {A DA B DB}
    variable pair_gates  {A GA B GB}
}

# ---- Parameters ----------------------------------------------------------------

proc wlk::pair_spec {params} {
    variable limit_um
    set spec [list \
        {cell       cell} \
        {kit        kit} \
        {type       enum   {nfet pfet}} \
        [list w     length [list $limit_um(w_min) $limit_um(w_max)]] \
        [list l     length [list $limit_um(l_min) $limit_um(l_max)]] \
        {nf         count  {2 64}} \
        {pattern    enum   {abba abba_baab}} \
        {dummies    count  {1 4}} \
        {ring       enum   {ptap ntap dnw}} \
        {ring_width length {0.41 2}} \
        {net        net}]
    if {[catch {dict get $params ring} ring] == 0 && $ring eq "dnw"} {
        lappend spec {nwell_net net}
    }
    return $spec
}

proc wlk::pair_check {params} {
    variable pair_ports
    set who wlk::pair
    wlk::check_params $who [wlk::pair_spec $params] $params
    set nf [dict get $params nf]
    if {$nf % 2} {
        wlk::bad $who nf $nf "is odd; a common-centroid device needs an even finger count"
    }
    set type [dict get $params type]
    set ring [dict get $params ring]
    if {($type eq "nfet" && $ring eq "ntap") || ($type eq "pfet" && $ring ne "ntap")} {
        wlk::bad $who ring $ring "cannot hold a $type (nfet: ptap or dnw; pfet: ntap)"
    }
    foreach key {net nwell_net} {
        if {![dict exists $params $key]} { continue }
        set net [dict get $params $key]
        if {$net in $pair_ports && $net ne "S"} {
            wlk::bad $who $key $net "is a device port other than S"
        }
    }
}

# ---- Finger patterns -----------------------------------------------------------

proc wlk::abba_seq {n} {
    set seq {}
    for {set i 0} {$i < $n} {incr i} {
        lappend seq [string index ABBA [expr {$i % 4}]]
    }
    return $seq
}

proc wlk::pair_rows {pattern nf} {
    switch -- $pattern {
        abba      { return [list [wlk::abba_seq [expr {2 * $nf}]]] }
        abba_baab {
            set top [wlk::abba_seq $nf]
            return [list $top [string map {A B B A} $top]]
        }
    }
}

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

# ---- Drawing -------------------------------------------------------------------

# Shapes, labels and ports of a checked pair; lengths converted here.
proc wlk::pair_draw {params} {
    variable pair_ports
    variable pair_drains
    variable pair_gates
    dict with params {}
    set w_iu    [wlk::to_iu $w]
    set l_iu    [wlk::to_iu $l]
    set ring_iu [wlk::to_iu $ring_width]
    set well    [expr {$ring eq "dnw" ? $nwell_net : {}}]

    set level    {A 0 B 1}
    set buses    {S DA DB}
    set s_ring   [expr {$net eq "S"}]

    # ---- Placement, in internal units
    set via1_pad   [expr {[wlk::rule via1] / 2 + [wlk::rule via1_enc1]}]
    set via2_pad   [expr {[wlk::rule via2] / 2 + [wlk::rule m2_via2_enc1]}]
    set m3_pad     [expr {[wlk::rule via2] / 2 + [wlk::rule m3_via2_enc]}]
    set gate_half  [expr {[wlk::rule mcon] / 2 + [wlk::rule m1_mcon_enc]}]
    set bus_pitch  [expr {2 * $via2_pad + [wlk::rule m2_sp] + 10}]
    set bus_first  [expr {$w_iu + 40 + $via1_pad}]
    set row_top    [expr {$bus_first + 2 * $bus_pitch + $via2_pad}]
    set row_gap    60
    # gate straps left of the row; the source and drain buses start at
    # their first strip, well clear of the straps for any gate length
    set gate_strap {A -160 B -60}
    # source and drain straps right of the row, each of at least the
    # metal3 minimum area
    set strap_gap   60
    set strap_pitch [expr {2 * $m3_pad + [wlk::rule m3_sp] + 14}]
    set strap_least [expr {[wlk::area_rule m3_area] / (2 * $m3_pad) + 1}]

    # ---- Rows, each with its strip columns up to its buses
    set shapes {}
    set rows   {}
    set dy     0
    foreach seq [wlk::pair_rows $pattern $nf] {
        set row [wlk::mosrow $type $w_iu $l_iu $seq $pair_drains S $net $dummies $level]
        if {$rows ne {}} {
            set below [lindex $rows end]
            set dy [expr {[dict get $below dy] + [dict get $below row bottom] - $row_gap - $row_top}]
        }
        lappend shapes {*}[wlk::shapes_move [dict get $row shapes] 0 $dy]
        set width [dict get $row width]

        set first {}
        foreach strip [dict get $row strips] {
            lassign $strip n cx1 cx2 role
            if {$role eq "tie"} { continue }
            set yc [expr {$dy + $bus_first + [lsearch -exact $buses $n] * $bus_pitch}]
            set xc [expr {($cx1 + $cx2) / 2}]
            lassign [wlk::strip_metal $cx1 $cx2] mx1 mx2
            lappend shapes [wlk::shape metal1 $mx1 [expr {$dy + $w_iu}] $mx2 [expr {$yc + $via1_pad}]]
            lappend shapes {*}[wlk::via via1 $xc $yc]
            if {![dict exists $first $n]} { dict set first $n $xc }
        }
        lappend rows [dict create dy $dy row $row first $first]
    }

    # ---- Gate buses and straps at the left
    set labels {}
    foreach dev {A B} {
        set xc [dict get $gate_strap $dev]
        set ys {}
        foreach r $rows {
            set row [dict get $r row]
            set yc  [expr {[dict get $r dy] + [lindex [dict get $row levels] [dict get $level $dev]]}]
            foreach g [dict get $row gates] {
                lassign $g gd gx1 gx2
                if {$gd eq $dev} { set last $gx2 }
            }
            lappend shapes [wlk::shape metal1 [expr {$xc - $via1_pad}] [expr {$yc - $gate_half}] \
                                              $last [expr {$yc + $gate_half}]]
            lappend shapes {*}[wlk::via via1 $xc $yc]
            lappend ys $yc
        }
        set box [list [expr {$xc - $via1_pad}] [expr {[tcl::mathfunc::min {*}$ys] - $via1_pad}] \
                      [expr {$xc + $via1_pad}] [expr {[tcl::mathfunc::max {*}$ys] + $via1_pad}]]
        lappend shapes [list metal2 {*}$box]
        lappend labels [list [dict get $pair_gates $dev] metal2 {*}$box]
    }

    # ---- Source and drain buses and straps at the right
    foreach n $buses k {0 1 2} {
        if {$n eq "S" && $s_ring} { continue }
        set xc [expr {$width + $strap_gap + $m3_pad + $k * $strap_pitch}]
        set ys {}
        foreach r $rows {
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

    # ---- Ring, tie strips on li, and the source buses onto the ring
    set hole [wlk::ring_hole $ring $shapes $ring_iu]
    set rd   [wlk::ring_draw $ring $hole $ring_iu $net $well]
    lappend shapes {*}[dict get $rd shapes]
    lappend labels {*}[dict get $rd labels]
    lassign $hole hx1 hy1 hx2 hy2
    set li_mid [expr {$ring_iu / 2}]
    lassign [lindex [dict get $rd m1] 1] m1_hole m1_width
    set x_ring [expr {[lindex $m1_hole 2] + $m1_width / 2}]
    foreach r $rows {
        set dy  [dict get $r dy]
        set row [dict get $r row]
        lassign [dict get $row tie_span] ty1 ty2
        set left  [lindex [dict get $row strips] 0 2]
        set right [lindex [dict get $row strips] end 1]
        lappend shapes [wlk::shape li [expr {$hx1 - $li_mid}] [expr {$dy + $ty1}] $left  [expr {$dy + $ty2}]]
        lappend shapes [wlk::shape li $right [expr {$dy + $ty1}] [expr {$hx2 + $li_mid}] [expr {$dy + $ty2}]]
        if {$s_ring} {
            set yc [expr {$dy + $bus_first}]
            set x0 [expr {[dict get $r first S] - $via1_pad}]
            lappend shapes [wlk::shape metal2 $x0 [expr {$yc - $via1_pad}] \
                                              [expr {$x_ring + $via1_pad}] [expr {$yc + $via1_pad}]]
            lappend shapes {*}[wlk::via via1 $x_ring $yc]
        }
    }

    set ports $pair_ports
    foreach n [list $net $well] {
        if {$n ne {} && $n ni $ports} { lappend ports $n }
    }
    return [dict create shapes $shapes labels $labels ports $ports rows $rows]
}

# ---- Schematic -----------------------------------------------------------------

# One instance per finger, dummies included with the nets they touch.
proc wlk::pair_instances {params} {
    variable pair_drains
    variable pair_gates
    dict with params {}
    array set lay [wlk::mos_layers $type]
    set props [list L [wlk::um_text $l] W [wlk::um_text $w]]
    set count {A 0 B 0 D 0}
    set out {}
    foreach seq [wlk::pair_rows $pattern $nf] {
        set nets [wlk::row_strip_nets $seq $pair_drains S]
        foreach dev $seq i [lsearch -all $seq *] {
            set a [lindex $nets $i]
            set b [lindex $nets [expr {$i + 1}]]
            set d [expr {$a eq "S" ? $b : $a}]
            dict incr count $dev
            lappend out [list X$dev[dict get $count $dev] \
                              [list $d [dict get $pair_gates $dev] S $net] $lay(model) $props]
        }
        foreach end [list [lindex $nets 0] [lindex $nets end]] {
            for {set k 0} {$k < $dummies} {incr k} {
                set d [expr {$k == 0 ? $end : $net}]
                dict incr count D
                lappend out [list XD[dict get $count D] [list $d $net $net $net] $lay(model) $props]
            }
        }
    }
    return $out
}

# ---- Primitive -----------------------------------------------------------------

# wlk::pair PARAMS: writes the pair cell and returns its bounding box
# and pins in um.
proc wlk::pair {params} {
    wlk::pair_check $params
    set cell  [dict get $params cell]
    set draw  [wlk::pair_draw $params]
    set ports [dict get $draw ports]
    set spice [wlk::spice_subckt wlk::pair $cell $ports [wlk::pair_instances $params] $params]
    return [wlk::finish_cell $cell wlk::pair $draw $spice]
}

# Moves a drawing to the origin, writes it, and returns bbox and pins in um.
proc wlk::finish_cell {cell who draw spice} {
    set shapes [dict get $draw shapes]
    lassign [wlk::shapes_bbox $shapes] x0 y0
    set shapes [wlk::shapes_move $shapes [expr {-$x0}] [expr {-$y0}]]
    set labels {}
    set pins {}
    foreach lab [dict get $draw labels] {
        lassign $lab n layer x1 y1 x2 y2
        set moved [list $n $layer [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {$x2 - $x0}] [expr {$y2 - $y0}]]
        lappend labels $moved
        set um {}
        foreach v [lrange $moved 2 5] { lappend um [wlk::to_um $v] }
        dict set pins $n [list $layer {*}$um]
    }
    set files [wlk::write_cell $cell $who $shapes $labels [dict get $draw ports] {} $spice]
    set bbox {}
    foreach v [wlk::shapes_bbox $shapes] { lappend bbox [wlk::to_um $v] }
    return [dict create cell $cell files $files bbox $bbox pins $pins]
}
