# ----------------------------------------------------------------------
# mirror.tcl  Self-biased cascode current mirror with a whole-unit ratio
# ----------------------------------------------------------------------
# Every unit is a mirror device M in series with a cascode device C on a
# bare diffusion strip, and every gate of the cell is on IN, the drain
# of the input branch's cascodes. C is short and M long, so M settles a
# few thermal voltages into saturation below C (a self-biased composite
# cascode). The cascode bias thus comes from the input branch alone,
# with no loop through another mirror, and no start-up path is needed.
#
# Units come in pairs that share their output strip: R M X C O C X M R,
# with R the rail and O the branch's output. Pairs are placed so that
# every branch's centroid lies at the cell's centre: in one palindromic
# row, or in two rows with the lower row the upper one reversed.

namespace eval wlk {}

# ---- Parameters ----------------------------------------------------------------

proc wlk::mirror_spec {} {
    return [list \
        {cell       cell} \
        {kit        kit} \
        {type       enum   {nfet pfet}} \
        [list w     length [wlk::size_range w]] \
        [list l     length [wlk::size_range l]] \
        [list cas_w length [wlk::size_range w]] \
        [list cas_l length [wlk::size_range l]] \
        {ratio      counts {1 64}} \
        {dummies    count  {1 4}} \
        {ring       enum   {ptap ntap}} \
        {ring_width length {0.41 2}} \
        {net        net}]
}

proc wlk::mirror_check {params} {
    set who wlk::mirror
    wlk::check_params $who [wlk::mirror_spec] $params
    set ratio [dict get $params ratio]
    if {[llength $ratio] < 2} {
        wlk::bad $who ratio $ratio "needs the input and at least one output"
    }
    foreach n $ratio {
        if {$n % 2} {
            wlk::bad $who ratio $ratio "holds $n; units come in pairs, so every count must be even"
        }
    }
    if {[catch {wlk::mirror_rows $ratio} msg]} {
        wlk::bad $who ratio $ratio $msg
    }
    set type [dict get $params type]
    set ring [dict get $params ring]
    if {($type eq "nfet" && $ring ne "ptap") || ($type eq "pfet" && $ring ne "ntap")} {
        wlk::bad $who ring $ring "cannot hold a $type mirror (nfet: ptap, pfet: ntap)"
    }
    set net [dict get $params net]
    if {[regexp {^(IN|OUT[0-9]+)$} $net]} {
        wlk::bad $who net $net "is a signal port of the mirror"
    }
    if {[dict get $params cas_w] != [dict get $params w]} {
        wlk::bad $who cas_w [dict get $params cas_w] "differs from w; the cascode shares the unit's diffusion"
    }
    if {[dict get $params cas_l] > [dict get $params l]} {
        wlk::bad $who cas_l [dict get $params cas_l] "is longer than the mirror device's l"
    }
}

# ---- Placement -----------------------------------------------------------------

# Branch of every pair in each row, branches numbered from 0 (the input).
# Two rows when every branch has an even number of pairs, the lower row
# the upper reversed; else one palindromic row, which can hold one
# branch with an odd number of pairs at its centre.
proc wlk::mirror_rows {ratio} {
    set pairs [lmap n $ratio { expr {$n / 2} }]
    set odd [lsearch -all -inline -not [lmap p $pairs { expr {$p % 2} }] 0]
    if {[llength $odd] == 0} {
        set top [wlk::deal [lmap p $pairs { expr {$p / 2} }]]
        return [list $top [lreverse $top]]
    }
    if {[llength $odd] > 1} {
        error "has [llength $odd] branches of an odd number of unit pairs; the placement can centre one at most"
    }
    set half [wlk::deal [lmap p $pairs { expr {$p / 2} }]]
    set middle [lsearch -exact [lmap p $pairs { expr {$p % 2} }] 1]
    return [list [concat $half [list $middle] [lreverse $half]]]
}

# Sequence of counts[b] items of each branch b: in every round, each
# branch that has the most items left gives one, in branch order.
proc wlk::deal {counts} {
    set left $counts
    set seq {}
    while {[tcl::mathop::+ 0 {*}$left] > 0} {
        set best 0
        foreach c $left b [lsearch -all $left *] {
            if {$c > [lindex $left $best]} { set best $b }
        }
        set most [lindex $left $best]
        foreach c $left b [lsearch -all $left *] {
            if {$c > 0 && $c == $most} {
                lappend seq $b
                lset left $b [expr {$c - 1}]
            }
        }
    }
    return $seq
}

proc wlk::mirror_branch_net {b} {
    return [expr {$b == 0 ? "IN" : "OUT$b"}]
}

# ---- Drawing -------------------------------------------------------------------

# Gates {dev l} and strip nets of one row of pairs; bare strips are {}.
proc wlk::mirror_row {pairs l_iu cas_iu rail} {
    set gates {}
    set nets  [list $rail]
    foreach b $pairs {
        set out [wlk::mirror_branch_net $b]
        lappend gates [list M $l_iu] [list C $cas_iu] [list C $cas_iu] [list M $l_iu]
        lappend nets {} $out {} $rail
    }
    return [list $gates $nets]
}

# Ratio of a mirror whose every unit is folded into k units.
proc wlk::mirror_fold {ratio k} {
    return [lmap n $ratio { expr {$n * $k} }]
}

# Row-cell spec of a checked mirror with every unit folded into k units
# of width fw (internal units).
proc wlk::mirror_rowspec {params k fw} {
    dict with params {}
    set rows {}
    foreach pairs [wlk::mirror_rows [wlk::mirror_fold $ratio $k]] {
        lappend rows [wlk::mirror_row $pairs [wlk::to_iu $l] [wlk::to_iu $cas_l] $net]
    }
    set outs [lmap b [lrange [lsearch -all $ratio *] 1 end] { wlk::mirror_branch_net $b }]
    return [dict create \
        type $type w $fw dummies $dummies rows $rows level {M 0 C 0} \
        straps {{IN -60 {M C}}} buses [list IN {*}$outs $net] \
        ring $ring ring_width [wlk::to_iu $ring_width] net $net well {} \
        ports [list IN {*}$outs $net]]
}

# Fold {k width stripes} of a checked mirror, as wlk::rowcell_plan gives it.
proc wlk::mirror_plan {params} {
    return [wlk::rowcell_plan [list wlk::mirror_rowspec $params] [wlk::to_iu [dict get $params w]]]
}

proc wlk::mirror_draw {params} {
    lassign [wlk::mirror_plan $params] k fw stripes
    return [wlk::rowcell_draw [dict replace [wlk::mirror_rowspec $params $k $fw] stripes $stripes]]
}

# ---- Schematic -----------------------------------------------------------------

# One instance per finger: M and C of every unit, each unit on its own
# series node as drawn, and the dummies with the nets they touch, every
# unit of the dict folded as wlk::mirror_plan folds it.
proc wlk::mirror_instances {params} {
    lassign [wlk::mirror_plan $params] fold fw
    dict with params {}
    array set lay [wlk::mos_layers $type]
    set m_props [list L [wlk::um_text $l] W [wlk::um_text [wlk::to_um $fw]]]
    set c_props [list L [wlk::um_text $cas_l] W [wlk::um_text [wlk::to_um $fw]]]
    set out {}
    set unit 0
    set dum  0
    foreach pairs [wlk::mirror_rows [wlk::mirror_fold $ratio $fold]] {
        foreach b $pairs {
            set o [wlk::mirror_branch_net $b]
            foreach side {a b} {
                incr unit
                set x x$unit
                lappend out [list XM$unit [list $x IN $net $net] $lay(model) $m_props]
                lappend out [list XC$unit [list $o IN $x $net] $lay(model) $c_props]
            }
        }
        for {set k 0} {$k < 2 * $dummies} {incr k} {
            incr dum
            lappend out [list XD$dum [list $net $net $net $net] $lay(model) $m_props]
        }
    }
    return $out
}

# ---- Primitive -----------------------------------------------------------------

# wlk::mirror PARAMS: writes the mirror cell and returns its bounding
# box and pins in um.
proc wlk::mirror {params} {
    return [wlk::build_cell mirror $params]
}
