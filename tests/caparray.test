# ----------------------------------------------------------------------
# caparray.test  MIM array: refusals, group pattern, written views
# ----------------------------------------------------------------------

source [file join $root tests helpers.tcl]

# ---- Refused parameter dicts ------------------------------------------------------------

foreach {name changes key named} {
    unit-narrow       {w 0.9}                        w       0.9
    unit-short        {l 7}                          l       7
    unit-off-grid     {w 8.003}                      w       8.003
    counts-over-grid  {counts {4 5}}                 counts  {4 5}
    counts-vs-groups  {groups 3}                     counts  {4 4}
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

# ---- Groups that need not fill rows: each bound just past and just inside ---------------

# Error of the check, or ok for an accepted dict. Units of 14.3 um hold
# the four bands of a row of four groups.
proc checked {params} {
    expr {[catch {wlk::caparray_check $params} msg] ? $msg : "ok"}
}

foreach {name past inside key} {
    one-unit-even    {grid {4 4} groups 4 counts {7 1 7 1}}  {grid {4 4} groups 4 counts {6 2 6 2}}  counts
    odd-even-rows    {grid {3 4} groups 2 counts {5 7}}      {grid {3 4} groups 2 counts {6 6}}      counts
    odd-groups-odd   {grid {3 3} groups 3 counts {1 3 5}}    {grid {3 3} groups 3 counts {1 4 4}}    counts
    over-grid        {grid {4 4} groups 2 counts {8 10}}     {grid {4 4} groups 2 counts {8 8}}      counts
    left-over-six    {grid {4 4} groups 2 counts {6 4}}      {grid {4 4} groups 2 counts {6 6}}      counts
    left-over-odd    {grid {3 3} groups 2 counts {4 4}}      {grid {3 3} groups 2 counts {4 5}}      counts
    left-over-row    {grid {1 6} groups 1 counts 2}          {grid {1 6} groups 1 counts 4}          counts
    bottoms-more     {bottoms {A B C}}                       {bottoms {A B}}                         bottoms
    bottoms-fewer    {bottoms {A}}                           {bottoms {A B}}                         bottoms
    bottoms-pin      {bottoms {A T1}}                        {bottoms {A T}}                         bottoms
    bottoms-not-net  {bottoms {A 3B}}                        {bottoms {A B3}}                        bottoms
    bottoms-bottom   {bottoms {A B} bottom C}                {bottoms {A B}}                         bottoms
    bands-short      {grid {2 4} counts {4 4} l 9.695}       {grid {2 4} counts {4 4} l 9.7}         l
} {
    test caparray-bound-$name-past "refused: $past" -body {
        set params [caparray_dict l 14.3 {*}$past]
        refused caparray $params $key [dict get $params $key]
    } -result ok

    test caparray-bound-$name-inside "accepted: $inside" -body {
        checked [caparray_dict l 14.3 {*}$inside]
    } -result ok
}

test caparray-one-unit-names-group {a one-unit group of an even grid is refused as off the centre} -body {
    checked [caparray_dict grid {4 4} groups 4 counts {8 1 6 1} l 14.3]
} -result {wlk::caparray: key 'counts' value '8 1 6 1' gives group 2 an odd count of 1, which cannot be centred in a grid of an even number of rows or columns}

test caparray-bands-least {two groups in every row need 9.7 um units, and the refusal gives it} -body {
    checked [caparray_dict grid {2 4} counts {4 4} l 9.695]
} -result {wlk::caparray: key 'l' value '9.695' is shorter than the dummy pads and the 2 bands of a row of 2 groups need; least legal value 9.7 um}

test caparray-bands-least-drawn {an array of two groups in every row at its least length is drawn} -body {
    fresh_build bandsleast
    dict get [wlk::caparray [caparray_dict grid {2 4} counts {4 4} l 9.7 bottoms {A B}]] cell
} -result caparray_test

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

# Distance of each group's mean unit from the centre of the grid, in
# unit pitches.
proc group_offsets {pattern} {
    set rows [llength $pattern]
    set cols [llength [lindex $pattern 0]]
    set sum {}
    foreach row $pattern i [lsearch -all $pattern *] {
        foreach g $row j [lsearch -all $row *] {
            if {$g == 0} { continue }
            dict lappend sum $g [expr {$i - ($rows - 1) / 2.0}] [expr {$j - ($cols - 1) / 2.0}]
        }
    }
    lmap g [lsort -integer [dict keys $sum]] {
        set di 0.0
        set dj 0.0
        foreach {a b} [dict get $sum $g] { set di [expr {$di + $a}]; set dj [expr {$dj + $b}] }
        set n [expr {[llength [dict get $sum $g]] / 2}]
        expr {hypot($di / $n, $dj / $n)}
    }
}

test caparray-units-centred {every group of the unit pattern has its mean at the centre} -body {
    set out {}
    foreach {counts rows cols} {
        {80 2 80 2} 14 12   {1 4 8 12} 5 5   {2 4 4 4} 4 4   {6 6} 3 4
        {2 2 2 2 2 2 2 2} 4 4   {3 6} 3 3   {2 2} 1 6   {4 4} 2 4
    } {
        lappend out {*}[group_offsets [wlk::caparray_units $counts $rows $cols]]
    }
    lsort -unique $out
} -result 0.0

test caparray-pattern-whole-rows {groups that fill whole rows keep the row pattern} -body {
    lmap row [wlk::caparray_pattern {16 16 16 16} 8 8] { lsort -unique $row }
} -result {1 2 3 4 4 3 2 1}

# Units of the centre block, then the four corners, and whether no two
# input units of one group stand side by side in a row or a column.
test caparray-units-front-end {the feedback pairs take the centre's diagonals, the input groups alternate around them} -body {
    set p [wlk::caparray_pattern {80 2 80 2} 14 12]
    set at [lmap {i j} {7 6 8 7 7 7 8 6 1 1 14 12 1 12 14 1} { lindex $p $i-1 $j-1 }]
    set columns [lmap j [lsearch -all [lindex $p 0] *] { lmap row $p { lindex $row $j } }]
    set apart 1
    foreach line [concat $p $columns] {
        foreach a [lrange $line 0 end-1] b [lrange $line 1 end] {
            if {$a == $b && $a in {1 3}} { set apart 0 }
        }
    }
    list $at $apart
} -result {{2 2 4 4 0 0 0 0} 1}

test caparray-units-least-first {the groups of the least count take the pairs nearest the centre} -body {
    wlk::caparray_units {12 4 8 1} 5 5
} -result {{1 1 3 1 1} {1 3 2 3 1} {3 2 4 2 3} {1 3 2 3 1} {1 1 3 1 1}}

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

# ---- Bottom plates of each group ---------------------------------------------------------

set groups_dict [caparray_dict grid {4 4} groups 4 counts {2 4 4 4} bottoms {A B A VSS} l 12 shield off]

test caparray-bottoms-spice {each group's units on its own bottom net, a shared net and the ring net once among the ports} -body {
    set dir [fresh_build bottoms]
    wlk::caparray $groups_dict
    set text [file_text [file join $dir spice caparray_test.spice]]
    set plates {}
    foreach line [lsearch -all -inline -regexp [split $text \n] {^X}] {
        dict incr plates [list [string index $line 1] {*}[lrange $line 1 2]]
    }
    list [lsort -stride 2 -index 0 $plates] [lindex [regexp -inline -line {^\.subckt .*$} $text] 0]
} -result {{{C T1 A} 2 {C T2 B} 4 {C T3 A} 4 {C T4 VSS} 4 {D VSS VSS} 22} {.subckt caparray_test T1 T2 T3 T4 A B VSS}}

test caparray-bottoms-pins {the bottom pins are metal3 at the cell's foot, right of the plate, in order of the groups} -body {
    set draw   [wlk::caparray_draw $groups_dict]
    set shapes [dict get $draw shapes]
    set foot   [lindex [wlk::shapes_bbox $shapes] 1]
    set plate  [lindex [wlk::shapes_bbox $shapes mimcap] 2]
    set out {}
    foreach net {A B} {
        lassign [lsearch -inline -index 0 [dict get $draw labels] $net] - layer x1 y1
        lappend out $net $layer [expr {$y1 == $foot}] [expr {$x1 > $plate}]
    }
    list $out [dict get $draw ports]
} -result {{A metal3 1 1 B metal3 1 1} {T1 T2 T3 T4 A B VSS}}

test caparray-bottoms-slot {every unit stands wholly on its own island or the frame, and other metal3 keeps capm.11 from it} -body {
    plate_gaps [dict get [wlk::caparray_draw $groups_dict] shapes]
} -result {0 1.340}

# Bands end at the last active column; their middles by row, and the
# metal4 spacing between neighbours.
test caparray-bands-stacked {each row holds one band per group in it, 0.3 um apart} -body {
    set draw   [wlk::caparray_draw [caparray_dict grid {4 4} groups 4 counts {6 2 6 2} l 14.3]]
    set shapes [dict get $draw shapes]
    set end    [expr {4 * ([wlk::to_iu 8] + [wlk::cap_iu gap]) + [wlk::to_iu 8]}]
    set rows {}
    foreach s [lsearch -all -inline -index 0 $shapes metal4] {
        lassign $s - x1 y1 x2 y2
        if {$x2 == $end && $y2 - $y1 == [wlk::cap_iu band]} { dict lappend rows [expr {$y1 / ([wlk::to_iu 14.3] + [wlk::cap_iu gap])}] $y1 }
    }
    set gaps {}
    dict for {row ys} $rows {
        set ys [lsort -integer $ys]
        foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] { lappend gaps [wlk::to_um [expr {$b - $a - [wlk::cap_iu band]}]] }
    }
    list [dict map {row ys} $rows { llength $ys }] [lsort -unique $gaps]
} -result {{1 2 2 4 3 4 4 2} 0.300}

test caparray-bottoms-nothing-written {a refused bottoms list leaves no file} -body {
    refused caparray [dict merge $groups_dict {bottoms {A B A}}] bottoms {A B A}
} -result ok
