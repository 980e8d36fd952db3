# ----------------------------------------------------------------------
# caparray.test  MIM array: refusals, group pattern, written views
# ----------------------------------------------------------------------

source [file join $root tests helpers.tcl]

# ---- Refused parameter dicts ------------------------------------------------------------

foreach {name changes key named} {
    unit-narrow       {w 0.9}                        w       0.9
    unit-short        {l 7}                          l       7
    unit-off-grid     {w 8.003}                      w       8.003
    counts-over-grid  {counts {4 6}}                 counts  {4 6}
    counts-vs-groups  {groups 3}                     counts  {4 4}
    count-part-row    {grid {3 4} counts {6 6}}      counts  {6 6}
    cannot-centre     {grid {2 4} counts {4 4}}      counts  {4 4}
    grid-one-count    {grid {8}}                     grid    8
    shield-word       {shield maybe}                 shield  maybe
    kit-nokit         {kit nokit}                    kit     nokit
    net-is-pin        {net T2}                       net     T2
    bottom-is-pin     {bottom T1}                    bottom  T1
    bottom-group-name {bottom T3}                    bottom  T3
    bottom-not-net    {bottom 3B}                    bottom  3B
} {
    test caparray-refuses-$name "refused: $changes" -body {
        refused caparray [caparray_dict {*}$changes] $key $named
    } -result ok
}

# ---- Group pattern ------------------------------------------------------------------------

test caparray-rows-filter {four groups of two rows nest about the centre} -body {
    wlk::caparray_rows {16 16 16 16} 8
} -result {1 2 3 4 4 3 2 1}

test caparray-rows-odd-centre {one group of an odd number of rows takes the centre row} -body {
    wlk::caparray_rows {4 2 4} 2
} -result {1 3 2 3 1}

# the mean row of every group is the centre row
test caparray-rows-centred {every group's mean row is the centre} -body {
    set order [wlk::caparray_rows {8 16 8} 4]
    set out {}
    foreach g {1 2 3} {
        set idx [lsearch -all $order $g]
        lappend out [expr {[tcl::mathop::+ {*}$idx] / double([llength $idx])}]
    }
    list [llength $order] [lsort -unique $out]
} -result {8 3.5}

# ---- Written cell ---------------------------------------------------------------------------

test caparray-spice {one instance per unit, top plate first, dummies on VSS, no m=} -body {
    set dir [fresh_build caparray]
    wlk::caparray [caparray_dict]
    set text [file_text [file join $dir spice caparray_test.spice]]
    set inst [lsearch -all -inline -regexp [split $text \n] {^X}]
    set top {}
    foreach line $inst { dict incr top [lindex $line 1] }
    list [llength $inst] [regexp {\mm=} $text] [lsort -stride 2 -index 0 $top] \
         [lindex [regexp -inline -line {^\.subckt .*$} $text] 0]
} -result {24 0 {T1 4 T2 4 VSS 16} {.subckt caparray_test T1 T2 VSS}}

# ---- Top-plate wiring ------------------------------------------------------------------------

# Pin box of each group, from the drawing's labels.
proc group_pins {draw} {
    set out {}
    foreach lab [dict get $draw labels] {
        if {[regexp {^T[0-9]+$} [lindex $lab 0]]} { dict set out [lindex $lab 0] [lrange $lab 2 end] }
    }
    return $out
}

test caparray-tracks-metal3 {each group's track rises from its pin on metal3 beside the plate} -body {
    set draw   [wlk::caparray_draw [caparray_dict]]
    set shapes [dict get $draw shapes]
    lassign [wlk::shapes_bbox $shapes mimcap] cx1 cy1
    set plate_x1 [expr {$cx1 - [wlk::cap_iu margin]}]
    set out {}
    dict for {pin box} [group_pins $draw] {
        lassign $box x1 y1 x2 y2
        set rising [lsearch -all -inline -regexp $shapes "^metal\\d $x1 $y1 $x2 "]
        set rising [lsearch -all -inline -not -exact $rising [list metal4 {*}$box]]
        foreach track $rising {
            lassign $track layer tx1 ty1 tx2 ty2
            lappend out $pin $layer [expr {$ty2 > $cy1}] [expr {$tx2 < $plate_x1}]
        }
    }
    set out
} -result {T1 metal3 1 1 T2 metal3 1 1}

test caparray-wires-under-shield {beside the units every metal3 and metal4 shape lies under the one metal5 shape} -body {
    set shapes [dict get [wlk::caparray_draw [caparray_dict]] shapes]
    lassign [wlk::shapes_bbox $shapes mimcap] cx1 cy1 cx2 cy2
    set shield [lsearch -all -inline -index 0 $shapes metal5]
    lassign [lrange [lindex $shield 0] 1 end] sx1 sy1 sx2 sy2
    set outside {}
    foreach s $shapes {
        lassign $s layer x1 y1 x2 y2
        if {$layer ni {metal3 metal4} || $x1 >= $cx1 || $y2 <= $cy1 || $y1 >= $cy2} { continue }
        if {$x1 < $sx1 || $x2 > $sx2 || max($y1, $cy1) < $sy1 || min($y2, $cy2) > $sy2} { lappend outside $s }
    }
    list [llength $shield] $outside [expr {$sx1 == [lindex [wlk::shapes_bbox $shapes metal3] 0]}]
} -result {1 {} 1}

test caparray-no-shield {with the shield off nothing is drawn on metal5 or via4} -body {
    set shapes [dict get [wlk::caparray_draw [caparray_dict shield off]] shapes]
    list [llength [lsearch -all -index 0 $shapes metal5]] [llength [lsearch -all -index 0 $shapes via4]]
} -result {0 0}

test caparray-pins-drop {pins of 1.8 um stand at the cell's foot 0.3 um apart, so wires of their width drop clear} -body {
    set draw [wlk::caparray_draw [caparray_dict]]
    set foot [lindex [wlk::shapes_bbox [dict get $draw shapes]] 1]
    set out {}
    set last {}
    dict for {pin box} [group_pins $draw] {
        lassign $box x1 y1 x2 y2
        if {$last ne {}} { lappend out [wlk::to_um [expr {$x1 - $last}]] }
        lappend out $pin [wlk::to_um [expr {$x2 - $x1}]] [expr {$y1 == $foot}]
        set last $x2
    }
    set out
} -result {T1 1.800 1 0.300 T2 1.800 1}

# ---- Bottom plate on a net of its own -------------------------------------------------------

test caparray-bottom-spice {active units on the bottom net, dummies on the ring net, bottom before the ring net} -body {
    set dir [fresh_build bottom]
    wlk::caparray [caparray_dict bottom B]
    set text [file_text [file join $dir spice caparray_test.spice]]
    set plates {}
    foreach line [lsearch -all -inline -regexp [split $text \n] {^X}] {
        dict incr plates [list [string index $line 1] {*}[lrange $line 1 2]]
    }
    list [lsort -stride 2 -index 0 $plates] [regexp {\mm=} $text] \
         [lindex [regexp -inline -line {^\.subckt .*$} $text] 0]
} -result {{{C T1 B} 4 {C T2 B} 4 {D VSS VSS} 16} 0 {.subckt caparray_test T1 T2 B VSS}}

test caparray-default-views {without bottom the views equal the committed ones of caparray_small} -body {
    set dir [fresh_build default]
    wlk::caparray [caparray_dict cell caparray_small]
    lmap {folder ext} {spice spice lef lef} {
        expr {[file_text [file join $dir $folder caparray_small.$ext]] eq
              [file_text [file join $::root views $folder caparray_small.$ext]]}
    }
} -result {1 1}

test caparray-bottom-ring-net {a bottom net equal to the ring net draws the default} -body {
    expr {[wlk::caparray_draw [caparray_dict bottom VSS]] eq [wlk::caparray_draw [caparray_dict]]}
} -result 1

test caparray-bottom-pin {the bottom pin is metal3 at the cell's foot, fed on metal2 from the island} -body {
    set draw   [wlk::caparray_draw [caparray_dict bottom B]]
    set shapes [dict get $draw shapes]
    set foot   [lindex [wlk::shapes_bbox $shapes] 1]
    lassign [lsearch -inline -index 0 [dict get $draw labels] B] - layer x1 y1 x2 y2
    set cuts   [lsearch -all -inline -index 0 $shapes via2]
    set straps [lsearch -all -inline -index 0 $shapes metal2]
    list $layer [expr {$y1 == $foot}] [dict get $draw ports] [llength $cuts] [llength $straps]
} -result {metal3 1 {T1 T2 B VSS} 2 1}

# Gap between two boxes, 0 where they overlap.
proc box_gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {hypot($dx, $dy)}]
}

# Boxes of the list that touch the seed box, directly or through others.
proc joined_boxes {boxes seed} {
    set found [list $seed]
    set grown 1
    while {$grown} {
        set grown 0
        foreach b $boxes {
            if {$b in $found} { continue }
            foreach f $found {
                if {[box_gap $b $f] == 0} { lappend found $b; set grown 1; break }
            }
        }
    }
    return $found
}

# Units that no single metal3 shape holds, and the least gap from a unit
# to metal3 that is not joined to the shape under it.
proc plate_gaps {shapes} {
    set metal3 [lmap s [lsearch -all -inline -index 0 $shapes metal3] { lrange $s 1 4 }]
    set alone 0
    set least {}
    foreach unit [lsearch -all -inline -index 0 $shapes mimcap] {
        lassign $unit - ux1 uy1 ux2 uy2
        set under [lsearch -all -inline -not [lmap box $metal3 {
            lassign $box bx1 by1 bx2 by2
            expr {$bx1 <= $ux1 && $by1 <= $uy1 && $bx2 >= $ux2 && $by2 >= $uy2 ? $box : {}}
        }] {}]
        if {[llength $under] != 1} { incr alone; continue }
        set plate [joined_boxes $metal3 [lindex $under 0]]
        foreach box $metal3 {
            if {$box in $plate} { continue }
            set gap [box_gap [lrange $unit 1 4] $box]
            set least [expr {$least eq {} ? $gap : min($least, $gap)}]
        }
    }
    return [list $alone [wlk::to_um [expr {round($least)}]]]
}

test caparray-bottom-slot {every unit stands wholly on one plate, and other metal3 keeps capm.11 from it} -body {
    plate_gaps [dict get [wlk::caparray_draw [caparray_dict bottom B]] shapes]
} -result {0 1.340}
