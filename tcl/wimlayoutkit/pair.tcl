# ----------------------------------------------------------------------
# pair.tcl  Matched common-centroid pair inside a guard ring
# ----------------------------------------------------------------------
# Devices A and B share the source S. Gates come out on metal2 at the
# left (GA, GB), drains and source on metal3 at the right (DA, DB, S).
# Where the ring net is S, the source buses drop onto the ring instead.

namespace eval wlk {
    variable pair_ports {DA GA DB GB S}
}

# ---- Parameters ----------------------------------------------------------------

proc wlk::pair_spec {params} {
    set spec {
        {cell       cell}
        {kit        kit}
        {type       enum   {nfet pfet}}
        {w          length {0.42 100}}
        {l          length {0.5 20}}
        {nf         count  {2 64}}
        {pattern    enum   {abba abba_baab}}
        {dummies    count  {1 4}}
        {ring       enum   {ptap ntap dnw}}
        {ring_width length {0.41 2}}
        {net        net}
    }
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
    dict with params {}
    set wi  [wlk::to_iu $w]
    set li  [wlk::to_iu $l]
    set rw  [wlk::to_iu $ring_width]
    set nwn [expr {$ring eq "dnw" ? $nwell_net : {}}]

    set drains {A DA B DB}
    set level  {A 0 B 1}
    set gnet   {A GA B GB}
    set sd     {S DA DB}
    set s_ring [expr {$net eq "S"}]

    # bus geometry above each row
    set pad1   [expr {[wlk::rule via1] / 2 + [wlk::rule via1_enc1]}]
    set pad2   [expr {[wlk::rule via2] / 2 + [wlk::rule m2_via2_enc1]}]
    set m3pad  [expr {[wlk::rule via2] / 2 + [wlk::rule m3_via2_enc]}]
    set bpitch [expr {2 * $pad2 + [wlk::rule m2_sp] + 10}]
    set bus0   [expr {$wi + 40 + $pad1}]
    set mbh    [expr {[wlk::rule mcon] / 2 + [wlk::rule m1_mcon_enc]}]
    set rowgap 60

    # ---- Rows and their buses
    set shapes {}
    set rows   {}
    set dy     0
    set prev_bottom {}
    foreach seq [wlk::pair_rows $pattern $nf] {
        set row [wlk::mosrow $type $wi $li $seq $drains S $net $dummies $level]
        set top [expr {$bus0 + 2 * $bpitch + $pad2}]
        if {$prev_bottom ne {}} {
            set dy [expr {$prev_bottom - $rowgap - $top}]
        }
        set prev_bottom [expr {$dy + [dict get $row bottom]}]
        lappend shapes {*}[wlk::shapes_move [dict get $row shapes] 0 $dy]
        set width [dict get $row width]

        # strip columns up to their buses
        set xmin {}
        foreach s [dict get $row strips] {
            lassign $s n x1 x2 role
            if {$role eq "tie"} { continue }
            set k  [lsearch -exact $sd $n]
            set yc [expr {$dy + $bus0 + $k * $bpitch}]
            set xc [expr {($x1 + $x2) / 2}]
            lappend shapes [wlk::shape metal1 $x1 [expr {$dy + $wi}] $x2 [expr {$yc + $pad1}]]
            lappend shapes {*}[wlk::via via1 $xc $yc]
            if {![dict exists $xmin $n] || $xc < [dict get $xmin $n]} { dict set xmin $n $xc }
        }
        lappend rows [dict create dy $dy row $row xmin $xmin]
    }

    # ---- Gate buses and connectors at the left
    set xg {A -160 B -60}
    set labels {}
    foreach dev {A B} {
        set xc [dict get $xg $dev]
        set ys {}
        foreach r $rows {
            set row [dict get $r row]
            set yc  [expr {[dict get $r dy] + [lindex [dict get $row levels] [dict get $level $dev]]}]
            set xmax {}
            foreach g [dict get $row gates] {
                lassign $g gd gx1 gx2
                if {$gd eq $dev} { set xmax $gx2 }
            }
            lappend shapes [wlk::shape metal1 [expr {$xc - $pad1}] [expr {$yc - $mbh}] \
                                              $xmax [expr {$yc + $mbh}]]
            lappend shapes {*}[wlk::via via1 $xc $yc]
            lappend ys $yc
        }
        set box [list [expr {$xc - $pad1}] [expr {[tcl::mathfunc::min {*}$ys] - $pad1}] \
                      [expr {$xc + $pad1}] [expr {[tcl::mathfunc::max {*}$ys] + $pad1}]]
        lappend shapes [list metal2 {*}$box]
        lappend labels [list [dict get $gnet $dev] metal2 {*}$box]
    }

    # ---- Source and drain connectors at the right
    set k 0
    foreach n $sd {
        set xc [expr {$width + 60 + $m3pad + $k * 140}]
        incr k
        if {$n eq "S" && $s_ring} { continue }
        set ys {}
        foreach r $rows {
            set yc [expr {[dict get $r dy] + $bus0 + ($k - 1) * $bpitch}]
            set x0 [expr {[dict get $r xmin $n] - $pad1}]
            lappend shapes [wlk::shape metal2 $x0 [expr {$yc - $pad1}] [expr {$xc + $pad2}] [expr {$yc + $pad1}]]
            lappend shapes {*}[wlk::via via2 $xc $yc]
            lappend ys $yc
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $m3pad}]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys] + $m3pad, $y1 + 160)}]
        set box [list [expr {$xc - $m3pad}] $y1 [expr {$xc + $m3pad}] $y2]
        lappend shapes [list metal3 {*}$box]
        lappend labels [list $n metal3 {*}$box]
    }

    # ---- Ring and its ties
    set hole [wlk::ring_hole $ring $shapes $rw]
    set rd   [wlk::ring_draw $ring $hole $rw $net $nwn]
    lappend shapes {*}[dict get $rd shapes]
    lappend labels {*}[dict get $rd labels]
    lassign $hole hx1 hy1 hx2 hy2
    set lic [expr {($rw - [wlk::rule ct]) / 2 + [wlk::rule ct] / 2}]
    lassign [lindex [dict get $rd m1] 1] m1hole m1w
    set xring [expr {[lindex $m1hole 2] + $m1w / 2}]
    foreach r $rows {
        set dy  [dict get $r dy]
        set row [dict get $r row]
        set yc0 [expr {$dy + [lindex [dict get $row levels] 0]}]
        set ytop [expr {$dy + $wi - [wlk::rule ct_diff_enc1] + [wlk::rule li_ct_enc1]}]
        set ybot [expr {$yc0 - [wlk::rule ct] / 2}]
        set cl [expr {[lindex [dict get $row strips] 0 2] - ([wlk::rule via1] - [wlk::rule ct]) / 2}]
        set cr [expr {[lindex [dict get $row strips] end 1] + ([wlk::rule via1] - [wlk::rule ct]) / 2}]
        lappend shapes [wlk::shape li [expr {$hx1 - $lic}] $ybot $cl $ytop]
        lappend shapes [wlk::shape li $cr $ybot [expr {$hx2 + $lic}] $ytop]
        if {$s_ring} {
            set yc [expr {$dy + $bus0}]
            set x0 [expr {[dict get $r xmin S] - $pad1}]
            lappend shapes [wlk::shape metal2 $x0 [expr {$yc - $pad1}] [expr {$xring + $pad1}] [expr {$yc + $pad1}]]
            lappend shapes {*}[wlk::via via1 $xring $yc]
        }
    }

    set ports $pair_ports
    foreach n [list $net $nwn] {
        if {$n ne {} && $n ni $ports} { lappend ports $n }
    }
    return [dict create shapes $shapes labels $labels ports $ports rows $rows]
}

# ---- Schematic -----------------------------------------------------------------

# One instance per finger, dummies included with the nets they touch.
proc wlk::pair_instances {params} {
    dict with params {}
    array set lay [wlk::mos_layers $type]
    set props [list L [wlk::um_text $l] W [wlk::um_text $w]]
    set drains {A DA B DB}
    set gnet   {A GA B GB}
    set count  {A 0 B 0 D 0}
    set out {}
    foreach seq [wlk::pair_rows $pattern $nf] {
        set nets [wlk::row_strip_nets $seq $drains S]
        foreach dev $seq i [lsearch -all $seq *] {
            set a [lindex $nets $i]
            set b [lindex $nets [expr {$i + 1}]]
            set d [expr {$a eq "S" ? $b : $a}]
            dict incr count $dev
            lappend out [list X$dev[dict get $count $dev] \
                              [list $d [dict get $gnet $dev] S $net] $lay(model) $props]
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
