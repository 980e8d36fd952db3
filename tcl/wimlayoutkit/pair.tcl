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
    set spec [list \
        {cell       cell} \
        {kit        kit} \
        {type       enum   {nfet pfet}} \
        [list w     length [wlk::size_range w]] \
        [list l     length [wlk::size_range l]] \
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

# ---- Drawing -------------------------------------------------------------------

# Row-cell spec of a checked pair with each finger folded into k fingers
# of width fw (internal units). Gate straps lie left of the row, GA
# outermost; the source and drain buses start at their first strip,
# well clear of the straps for any gate length.
proc wlk::pair_rowspec {params k fw} {
    variable pair_ports
    variable pair_drains
    dict with params {}
    set l_iu [wlk::to_iu $l]
    set well [expr {$ring eq "dnw" ? $nwell_net : {}}]
    set rows [lmap seq [wlk::pair_rows $pattern [expr {$nf * $k}]] { wlk::row_spec $seq $l_iu $pair_drains S }]
    set ports $pair_ports
    foreach n [list $net $well] {
        if {$n ne {} && $n ni $ports} { lappend ports $n }
    }
    return [dict create \
        type $type w $fw dummies $dummies rows $rows level {A 0 B 1} \
        straps {{GA -160 A} {GB -60 B}} buses {S DA DB} \
        ring $ring ring_width [wlk::to_iu $ring_width] net $net well $well ports $ports]
}

# Fold {k width stripes} of a checked pair, as wlk::rowcell_plan gives it.
proc wlk::pair_plan {params} {
    return [wlk::rowcell_plan [list wlk::pair_rowspec $params] [wlk::to_iu [dict get $params w]]]
}

# Shapes, labels and ports of a checked pair; lengths converted here.
proc wlk::pair_draw {params} {
    lassign [wlk::pair_plan $params] k fw stripes
    return [wlk::rowcell_draw [dict replace [wlk::pair_rowspec $params $k $fw] stripes $stripes]]
}

# ---- Schematic -----------------------------------------------------------------

# One instance per finger, dummies included with the nets they touch,
# each finger of the dict folded as wlk::pair_plan folds it.
proc wlk::pair_instances {params} {
    variable pair_drains
    variable pair_gates
    lassign [wlk::pair_plan $params] k fw
    dict with params {}
    return [wlk::row_instances $type [wlk::to_um $fw] $l [wlk::pair_rows $pattern [expr {$nf * $k}]] \
                $pair_drains $pair_gates S $net $dummies]
}

# Instances of finger rows: every finger named X<device><count>, with
# its drain, gate, the source and the bulk; dummies X<prefix><count>,
# the one next to the active fingers on the end strip's net, the others
# wholly on the bulk.
proc wlk::row_instances {type w l rows drains gates source bulk dummies {prefix D}} {
    array set lay [wlk::mos_layers $type]
    set props [list L [wlk::um_text $l] W [wlk::um_text $w]]
    set count {}
    set out {}
    foreach seq $rows {
        set nets [wlk::row_strip_nets $seq $drains $source]
        foreach dev $seq i [lsearch -all $seq *] {
            set a [lindex $nets $i]
            set b [lindex $nets [expr {$i + 1}]]
            set d [expr {$a eq $source ? $b : $a}]
            dict incr count $dev
            lappend out [list X$dev[dict get $count $dev] \
                              [list $d [dict get $gates $dev] $source $bulk] $lay(model) $props]
        }
        foreach end [list [lindex $nets 0] [lindex $nets end]] {
            for {set k 0} {$k < $dummies} {incr k} {
                set d [expr {$k == 0 ? $end : $bulk}]
                dict incr count $prefix
                lappend out [list X$prefix[dict get $count $prefix] [list $d $bulk $bulk $bulk] $lay(model) $props]
            }
        }
    }
    return $out
}

# ---- Primitive -----------------------------------------------------------------

# wlk::pair PARAMS: writes the pair cell and returns its bounding box
# and pins in um.
proc wlk::pair {params} {
    return [wlk::build_cell pair $params]
}

# Checks, draws and writes a primitive NAME through its procs
# NAME_check, NAME_draw and NAME_instances.
proc wlk::build_cell {name params} {
    wlk::${name}_check $params
    set cell  [dict get $params cell]
    set draw  [wlk::${name}_draw $params]
    set ports [dict get $draw ports]
    set spice [wlk::spice_subckt wlk::$name $cell $ports [wlk::${name}_instances $params] $params]
    return [wlk::finish_cell $cell wlk::$name $draw $spice]
}

# Moves a drawing to the origin, writes it, and returns bbox and pins in
# um. The drawing's subcells, names and obstruct pass to wlk::write_cell.
proc wlk::finish_cell {cell who draw spice} {
    set shapes [dict get $draw shapes]
    lassign [wlk::shapes_bbox $shapes] x0 y0
    set dx [expr {-$x0}]
    set dy [expr {-$y0}]
    set shapes [wlk::shapes_move $shapes $dx $dy]
    set labels [wlk::labels_move [dict get $draw labels] $dx $dy]
    set pins {}
    foreach lab $labels {
        set um {}
        foreach v [lrange $lab 2 5] { lappend um [wlk::to_um $v] }
        dict set pins [lindex $lab 0] [list [lindex $lab 1] {*}$um]
    }
    set extra [dict create \
        subcells [lmap u [wlk::optional $draw subcells] {
            lassign $u child name x y
            list $child $name [expr {$x + $dx}] [expr {$y + $dy}]
        }] \
        names    [wlk::labels_move [wlk::optional $draw names] $dx $dy] \
        obstruct [wlk::optional $draw obstruct]]
    set files [wlk::write_cell $cell $who $shapes $labels [dict get $draw ports] $wlk::supply_uses \
                   $spice $extra]
    set bbox {}
    foreach v [wlk::shapes_bbox $shapes] { lappend bbox [wlk::to_um $v] }
    return [dict create cell $cell files $files bbox $bbox pins $pins]
}
