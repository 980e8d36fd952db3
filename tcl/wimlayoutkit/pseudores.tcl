# ----------------------------------------------------------------------
# pseudores.tcl  Pseudo-resistor chain of MOS-bipolar PMOS elements
# ----------------------------------------------------------------------
# Elements of 5 V PMOS stand in series in one row, each with its gate
# on its drain, in back-to-back pairs that share their drain strip:
# A P1 g1 P2 s1 P3 g2 P4 ... B. Each pair's gates join its drain strip
# on a metal1 bar below the row, and the strip between two pairs is
# bare. Every n-well is on WELL, a net of its own, so that the well
# diode leaks from a driven node and not from the chain. The row stands
# in an n-tap ring on WELL, which a p-tap ring on VSS surrounds. The
# dummies at each end lie wholly on A or B but for their bulk, because
# a dummy with its gate and source on WELL would conduct from its end
# to the well like one more element, across the whole chain.

namespace eval wlk {
    variable pseudores_ports {A B WELL VSS}
}

# ---- Parameters ----------------------------------------------------------------

proc wlk::pseudores_spec {} {
    set l_least [wlk::to_iu [lindex [wlk::size_range l] 0]]
    return [list \
        {cell       cell} \
        {kit        kit} \
        [list w     length [wlk::size_range w]] \
        [list l     length [wlk::size_range l]] \
        [list count count  [list 2 [wlk::pseudores_count_most $l_least]]] \
        {dummies    count  {1 4}} \
        {ring_width length {0.41 2}}]
}

proc wlk::pseudores_check {params} {
    set who wlk::pseudores
    wlk::check_params $who [wlk::pseudores_spec] $params
    dict with params {}
    if {$count % 2} {
        wlk::bad $who count $count "is odd; the elements come in back-to-back pairs"
    }
    set most [wlk::pseudores_count_most [wlk::to_iu $l]]
    if {$count > $most} {
        wlk::bad $who count $count "makes a row longer than the pair's longest row of $l um fingers; largest legal value $most"
    }
    set most [wlk::pseudores_w_most $params]
    if {[wlk::to_iu $w] > $most} {
        wlk::bad $who w $w "is wider than the latch-up reach allows the row; largest legal value [wlk::um_text [wlk::to_um $most]] um"
    }
}

# ---- Bounds --------------------------------------------------------------------

# Width of the chain's row of count elements of length l_iu with one
# dummy at each end, as the pair's row that it is held to.
proc wlk::pseudores_row_width {count l_iu} {
    lassign [wlk::pseudores_row $count $l_iu] gates nets
    set level [concat {*}[lmap g $gates { list [lindex $g 0] 0 }]]
    return [dict get [wlk::finger_row pfet 84 $gates $nets WELL 1 $level] width]
}

# Largest even count of elements of length l_iu whose row is no longer
# than the pair's longest row, nf at its most in one row, of fingers of
# that length. Each further pair adds the same width to the row.
proc wlk::pseudores_count_most {l_iu} {
    set nf      [lindex [lsearch -inline -index 0 [wlk::pair_spec {}] nf] 2 1]
    lassign [wlk::row_spec [wlk::abba_seq [expr {2 * $nf}]] $l_iu {A DA B DB} S] gates nets
    set longest [dict get [wlk::finger_row pfet 84 $gates $nets WELL 1 {A 0 B 1}] width]
    set two     [wlk::pseudores_row_width 2 $l_iu]
    set step    [expr {[wlk::pseudores_row_width 4 $l_iu] - $two}]
    return [expr {2 + 2 * (($longest - $two) / $step)}]
}

# Largest element width (internal units) that the latch-up reach of the
# n-tap ring allows the row of a checked dict.
proc wlk::pseudores_w_most {params} {
    return [wlk::rowcell_bound [list wlk::pseudores_rowspec $params] 0]
}

# ---- Drawing -------------------------------------------------------------------

# Row spec {gates nets} of count elements P1..Pn: A, then each pair's
# drain strip gK and the bare strip between pairs, then B.
proc wlk::pseudores_row {count l_iu} {
    set gates {}
    set nets  [list A]
    for {set i 1} {$i <= $count} {incr i} {
        lappend gates [list P$i $l_iu]
        if {$i % 2} {
            lappend nets g[expr {($i + 1) / 2}]
        } elseif {$i == $count} {
            lappend nets B
        } else {
            lappend nets {}
        }
    }
    return [list $gates $nets]
}

# Row-cell spec of a checked chain with elements of width fw (internal
# units). The chain is never folded, so k is always 1.
proc wlk::pseudores_rowspec {params k fw} {
    variable pseudores_ports
    dict with params {}
    set level {}
    set links {}
    for {set i 1} {$i <= $count} {incr i} {
        dict set level P$i 0
        if {$i % 2 == 0} {
            lappend links [list g[expr {$i / 2}] [list P[expr {$i - 1}] P$i]]
        }
    }
    return [dict create \
        type pfet w $fw dummies $dummies tie end rows [list [wlk::pseudores_row $count [wlk::to_iu $l]]] \
        level $level straps {} buses {A B} links $links \
        ring ntap ring_width [wlk::to_iu $ring_width] net WELL well {} ports $pseudores_ports]
}

# Shapes, labels and ports of a checked chain: the row in its n-tap
# ring, and the p-tap ring around the n-well. The p-tap keeps the
# spacing to the n-well and to the n-tap, whichever is farther.
proc wlk::pseudores_draw {params} {
    set draw   [wlk::rowcell_draw [wlk::pseudores_rowspec $params 1 [wlk::to_iu [dict get $params w]]]]
    set shapes [dict get $draw shapes]
    set hole   [wlk::box_union [list \
        [wlk::grow [wlk::shapes_bbox $shapes nwell] [wlk::rule ptap_nwell]] \
        [wlk::grow [wlk::shapes_bbox $shapes mvnsd] [wlk::rule mvpdiff_ptap]]]]
    set rd     [wlk::ring_draw ptap $hole [wlk::to_iu [dict get $params ring_width]] VSS]
    dict lappend draw shapes {*}[dict get $rd shapes]
    dict lappend draw labels {*}[dict get $rd labels]
    return $draw
}

# ---- Schematic -----------------------------------------------------------------

# One instance per element, XP1 to XPn along the chain, each with its
# drain and gate on its pair's node gK and its source on A, B or the
# node sK between pairs K and K+1; then the dummies, those at A first,
# each with its drain, gate and source on its end and its bulk on WELL.
proc wlk::pseudores_instances {params} {
    dict with params {}
    array set lay [wlk::mos_layers pfet]
    set props [list L [wlk::um_text $l] W [wlk::um_text $w]]
    set out {}
    for {set i 1} {$i <= $count} {incr i} {
        set pair [expr {($i + 1) / 2}]
        if {$i % 2} {
            set source [expr {$pair == 1 ? "A" : "s[expr {$pair - 1}]"}]
        } else {
            set source [expr {$i == $count ? "B" : "s$pair"}]
        }
        lappend out [list XP$i [list g$pair g$pair $source WELL] $lay(model) $props]
    }
    set n 0
    foreach end {A B} {
        for {set k 0} {$k < $dummies} {incr k} {
            lappend out [list XD[incr n] [list $end $end $end WELL] $lay(model) $props]
        }
    }
    return $out
}

# ---- Primitive -----------------------------------------------------------------

# wlk::pseudores PARAMS: writes the chain's cell and returns its bounding
# box and pins in um.
proc wlk::pseudores {params} {
    return [wlk::build_cell pseudores $params]
}
