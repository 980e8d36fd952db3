# ----------------------------------------------------------------------
# pseudores.test  Pseudo-resistor chain: bounds, SPICE view, files
# ----------------------------------------------------------------------

source [file join $root tests helpers.tcl]

# ---- Helpers -------------------------------------------------------------------------------

# One grid step past a length in um, and one step short of it.
proc step_past {um}  { return [wlk::to_um [expr {[wlk::to_iu $um] + 1}]] }
proc step_short {um} { return [wlk::to_um [expr {[wlk::to_iu $um] - 1}]] }

# Error text of a dict that the check refuses, {} where it is accepted.
proc refusal {params} {
    if {[catch {wlk::pseudores_check $params} msg]} { return $msg }
    return {}
}

# Largest legal count and w of a dict, as the library computes them.
proc count_most {params} { wlk::pseudores_count_most [wlk::to_iu [dict get $params l]] }
proc w_most {params}     { wlk::to_um [wlk::pseudores_w_most $params] }

# SPICE view of a chain, as lines.
proc pseudores_spice {params} {
    set dir [fresh_build pseudores_spice]
    wlk::pseudores $params
    return [split [string trim [file_text [file join $dir spice [dict get $params cell].spice]]] \n]
}

# Instances of a SPICE view as {name d g s b}, those whose name matches.
proc instances {lines pattern} {
    lmap line [lsearch -all -inline -regexp $lines $pattern] { lrange $line 0 4 }
}

# Whether two boxes overlap or abut, and whether a box holds a point.
proc touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}
proc holds {box x y} {
    lassign $box x1 y1 x2 y2
    expr {$x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2}
}

# li boxes of the shapes joined to a seed box through other li boxes.
proc li_island {shapes seed} {
    set rest   [lmap s [lsearch -all -inline -index 0 $shapes li] { lrange $s 1 4 }]
    set island [list $seed]
    set grown  1
    while {$grown} {
        set grown 0
        set left {}
        foreach b $rest {
            if {[lsearch -exact [lmap i $island { touches $i $b }] 1] >= 0} {
                lappend island $b
                set grown 1
            } else {
                lappend left $b
            }
        }
        set rest $left
    }
    return $island
}

# Dummy ties at one end (left or right) of a drawn chain's row: whether
# the li island of the outer strip holds every dummy gate pad of that
# end and the contact column of the end strip beside the dummies, the
# net of the outer strip, and whether the island stays within the row's
# diffusion, clear of the n-tap ring.
proc dummy_ties {draw side} {
    set shapes [dict get $draw shapes]
    set placed [lindex [dict get $draw rows] 0]
    set dy     [dict get $placed dy]
    set row    [dict get $placed row]
    set strips [dict get $row strips]
    set yc     [expr {$dy + [lindex [dict get $row levels] 0]}]
    set ym     [expr {$dy + [lindex [dict get $row tie_span] 1] / 2}]
    set n      [llength [lsearch -all -index 0 [dict get $row gates] {}]]
    set k      [expr {$n / 2}]
    if {$side eq "left"} {
        set outer [lindex $strips 0]
        set end   [lindex $strips $k]
        set pads  [lrange [dict get $row gates] 0 [expr {$k - 1}]]
    } else {
        set outer [lindex $strips end]
        set end   [lindex $strips end-$k]
        set pads  [lrange [dict get $row gates] end-[expr {$k - 1}] end]
    }
    set seed   [list [lindex $outer 1] $ym [lindex $outer 2] $ym]
    set island [li_island $shapes $seed]
    set points [list [list [expr {([lindex $end 1] + [lindex $end 2]) / 2}] $ym]]
    foreach g $pads {
        lappend points [list [expr {([lindex $g 1] + [lindex $g 2]) / 2}] $yc]
    }
    set held [lsort -unique [lmap p $points {
        expr {[lsearch -exact [lmap b $island { holds $b {*}$p }] 1] >= 0}
    }]]
    lassign [wlk::shapes_bbox $shapes mvpdiff] dx1 - dx2
    lassign [wlk::box_union $island] ix1 - ix2
    list $held [lindex $outer 0] [expr {$ix1 >= $dx1 && $ix2 <= $dx2}]
}

# ---- Refused parameter dicts ------------------------------------------------------------------

foreach {name key value} {
    cell-upper      cell        Chain
    kit-nokit       kit         nokit
    w-narrow        w           0.415
    w-off-grid      w           1.003
    w-above-range   w           100.005
    l-short         l           0.495
    l-long          l           20.005
    l-off-grid      l           10.002
    count-zero      count       0
    count-odd       count       3
    count-odd-large count       127
    count-word      count       two
    dummies-zero    dummies     0
    dummies-five    dummies     5
    ring-narrow     ring_width  0.405
    ring-wide       ring_width  2.005
} {
    test pseudores-refuses-$name "refused: $key $value, nothing written" -body {
        refused pseudores [pseudores_dict $key $value] $key $value
    } -result ok
}

test pseudores-refuses-unknown-key {a key of another primitive is refused} -body {
    refused pseudores [pseudores_dict type pfet] type pfet
} -result ok

test pseudores-refuses-missing-key {a dict without count is refused} -body {
    refused pseudores [dict remove [pseudores_dict] count] count {}
} -result ok

# ---- Count: the row is no longer than the pair's longest row ------------------------------------

test pseudores-count-most-values {the largest count of the shortest and the longest elements} -body {
    list [count_most [pseudores_dict l 0.5]] [count_most [pseudores_dict l 1]] \
         [count_most [pseudores_dict l 10]] [count_most [pseudores_dict l 20]]
} -result {132 130 128 128}

# The pair's row of nf 64 in one row, with one dummy at each end.
proc pair_row_width {l} {
    set seq [wlk::abba_seq 128]
    lassign [wlk::row_spec $seq [wlk::to_iu $l] {A DA B DB} S] gates nets
    dict get [wlk::finger_row pfet 84 $gates $nets VDDA 1 {A 0 B 1}] width
}

foreach l {0.5 1 7.3 20} {
    test pseudores-count-most-row-$l "at l $l the largest count fits the pair's row and two more do not" -body {
        set most [count_most [pseudores_dict l $l]]
        set pair [pair_row_width $l]
        list [expr {[wlk::pseudores_row_width $most [wlk::to_iu $l]] <= $pair}] \
             [expr {[wlk::pseudores_row_width [expr {$most + 2}] [wlk::to_iu $l]] > $pair}]
    } -result {1 1}

    test pseudores-count-inside-$l "at l $l the largest count is accepted" -body {
        set params [pseudores_dict l $l]
        refusal [dict replace $params count [count_most $params]]
    } -result {}

    # the shortest elements hold the most, which bounds the key's range
    test pseudores-count-past-$l "at l $l two more than the largest count are refused with it" -body {
        set params [pseudores_dict l $l]
        set most   [count_most $params]
        set past   [expr {$most + 2}]
        list [refused pseudores [dict replace $params count $past] count $past] \
             [regexp "(largest legal value|outside 2 to) $most\$" [refusal [dict replace $params count $past]]]
    } -result {ok 1}
}

# Past the largest count of any length, the range of the key refuses it.
test pseudores-count-past-range {a count past that of the shortest elements is outside the key's range} -body {
    set most [count_most [pseudores_dict l 0.5]]
    refusal [pseudores_dict l 0.5 count [expr {$most + 2}]]
} -result {wlk::pseudores: key 'count' value '134' is outside 2 to 132}

# ---- Width: the latch-up reach of the n-tap ring -------------------------------------------------

test pseudores-w-most-values {the widest element with the narrowest and the widest rings} -body {
    list [w_most [pseudores_dict]] [w_most [pseudores_dict ring_width 2]]
} -result {27.360 26.565}

# The bound does not move with the length, the count or the dummies.
test pseudores-w-most-alike {the bound of a 0.41 um ring is alike for short, long and many elements} -body {
    lsort -unique [list [w_most [pseudores_dict l 0.5]] [w_most [pseudores_dict l 20 dummies 4]] \
                        [w_most [pseudores_dict l 0.5 count 132]]]
} -result 27.360

foreach {name changes} {
    ring-least {ring_width 0.41}
    ring-most  {ring_width 2}
    ring-mid   {ring_width 1.205 l 3 count 6 dummies 2}
} {
    test pseudores-w-inside-$name "$name: the widest element is accepted and within reach" -body {
        set params [pseudores_dict {*}$changes]
        set most   [w_most $params]
        set spec   [wlk::pseudores_rowspec $params 1 [wlk::to_iu $most]]
        list [refusal [dict replace $params w $most]] [wlk::rowcell_fits $spec]
    } -result {{} 1}

    test pseudores-w-past-$name "$name: one grid step wider is refused with the widest value" -body {
        set params [pseudores_dict {*}$changes]
        set most   [w_most $params]
        set past   [step_past $most]
        set spec   [wlk::pseudores_rowspec $params 1 [wlk::to_iu $past]]
        list [refused pseudores [dict replace $params w $past] w $past] \
             [string match "*largest legal value [wlk::um_text $most] um" [refusal [dict replace $params w $past]]] \
             [wlk::rowcell_fits $spec]
    } -result {ok 1 0}
}

# ---- Least sizes ----------------------------------------------------------------------------------

test pseudores-least-inside {the least element, count, dummies and ring are accepted} -body {
    refusal [pseudores_dict w 0.42 l 0.5 count 2 dummies 1 ring_width 0.41]
} -result {}

foreach {key value} {w 0.42 l 0.5 count 2 dummies 1 ring_width 0.41} {
    test pseudores-least-past-$key "one step below the least $key is refused" -body {
        set below [expr {$key in {count dummies} ? $value - 1 : [step_short $value]}]
        refused pseudores [pseudores_dict $key $below] $key $below
    } -result ok
}

# ---- Row ------------------------------------------------------------------------------------------

test pseudores-row-strips {strips of six elements: A, each pair's drain, bare strips between pairs, B} -body {
    lindex [wlk::pseudores_row 6 2000] 1
} -result {A g1 {} g2 {} g3 B}

test pseudores-row-links {each pair's two gates are linked to its drain strip} -body {
    dict get [wlk::pseudores_rowspec [pseudores_dict count 6] 1 200] links
} -result {{g1 {P1 P2}} {g2 {P3 P4}} {g3 {P5 P6}}}

# one metal1 bar at the gate level for each pair, none for the dummies
test pseudores-row-bars {a chain of six elements draws three gate bars} -body {
    set spec  [wlk::pseudores_rowspec [pseudores_dict count 6] 1 200]
    set draw  [wlk::rowcell_draw $spec]
    set level [lindex [dict get [lindex [dict get $draw rows] 0] row levels] 0]
    set half  [expr {[wlk::rule mcon] / 2 + [wlk::rule m1_mcon_enc]}]
    llength [lsearch -all -inline -exact [lmap s [dict get $draw shapes] {
        lassign $s layer - y1 - y2
        expr {$layer eq "metal1" && $y1 == $level - $half && $y2 == $level + $half}
    }] 1]
} -result 3

# The p-tap ring keeps 0.76 um from the n-tap (the wider of its two
# spacings) on every side.
test pseudores-outer-ring {the p-tap ring's hole lies 0.76 um outside the n-tap ring} -body {
    set shapes [dict get [wlk::pseudores_draw [pseudores_dict]] shapes]
    lassign [wlk::shapes_bbox $shapes mvnsd] nx1 ny1 nx2 ny2
    set inner [lmap s [lsearch -all -inline -index 0 $shapes mvpsd] { lrange $s 1 4 }]
    set sides {}
    foreach b $inner {
        lassign $b x1 y1 x2 y2
        if {$y2 <= $ny1} { lappend sides [wlk::to_um [expr {$ny1 - $y2}]] }
        if {$y1 >= $ny2} { lappend sides [wlk::to_um [expr {$y1 - $ny2}]] }
        if {$x2 <= $nx1} { lappend sides [wlk::to_um [expr {$nx1 - $x2}]] }
        if {$x1 >= $nx2} { lappend sides [wlk::to_um [expr {$x1 - $nx2}]] }
    }
    lsort -unique $sides
} -result 0.760

# ---- Dummy ties -------------------------------------------------------------------------------------

foreach dummies {1 4} {
    test pseudores-dummy-ties-$dummies "$dummies dummies: each end's gate pads and outer strips on li to A or B, clear of the ring" -body {
        set draw [wlk::pseudores_draw [pseudores_dict count 4 dummies $dummies]]
        list [dummy_ties $draw left] [dummy_ties $draw right]
    } -result {{1 A 1} {1 B 1}}
}

# The same row with its dummies tied to the bulk, as the pair's are,
# joins them to the ring and not to the end strip.
test pseudores-dummy-ties-bulk {tied to the bulk, the dummies reach the ring and not A or B} -body {
    set spec [wlk::pseudores_rowspec [pseudores_dict count 4 dummies 4] 1 200]
    set draw [wlk::rowcell_draw [dict replace $spec tie bulk]]
    list [dummy_ties $draw left] [dummy_ties $draw right]
} -result {{{0 1} WELL 0} {{0 1} WELL 0}}

# ---- SPICE view -----------------------------------------------------------------------------------

test pseudores-spice-header {the view names its generator and its ports} -body {
    set lines [pseudores_spice [pseudores_dict]]
    list [lindex $lines 0] [lsearch -inline -regexp $lines {^\.subckt}] [lindex $lines end]
} -result {{* Generated by wimlayoutkit wlk::pseudores from its parameter dict, not by hand} {.subckt pseudores_test A B WELL VSS} {.ends pseudores_test}}

test pseudores-spice-pair {the front end's pair: both elements on their shared gate and drain node, sources on A and B} -body {
    set lines [pseudores_spice [pseudores_dict]]
    list [instances $lines {^XP}] [instances $lines {^XD}] \
         [lsort -unique [lmap x [lsearch -all -inline -regexp $lines {^X}] { lrange $x 5 end }]]
} -result {{{XP1 g1 g1 A WELL} {XP2 g1 g1 B WELL}} {{XD1 A A A WELL} {XD2 B B B WELL}} {{sky130_fd_pr__pfet_g5v0d10v5 L=10 W=1}}}

test pseudores-spice-chain {six elements and two dummies at each end} -body {
    set lines [pseudores_spice [pseudores_dict count 6 dummies 2 w 0.42 l 0.5]]
    list [instances $lines {^XP}] [instances $lines {^XD}]
} -result {{{XP1 g1 g1 A WELL} {XP2 g1 g1 s1 WELL} {XP3 g2 g2 s1 WELL} {XP4 g2 g2 s2 WELL} {XP5 g3 g3 s2 WELL} {XP6 g3 g3 B WELL}} {{XD1 A A A WELL} {XD2 A A A WELL} {XD3 B B B WELL} {XD4 B B B WELL}}}

# A dummy with all but its bulk on one end of the chain carries no
# current, so none lies across the chain from that end to the well.
test pseudores-spice-dummies-4 {four dummies at each end, all on their end but for the bulk} -body {
    instances [pseudores_spice [pseudores_dict count 4 dummies 4]] {^XD}
} -result {{XD1 A A A WELL} {XD2 A A A WELL} {XD3 A A A WELL} {XD4 A A A WELL} {XD5 B B B WELL} {XD6 B B B WELL} {XD7 B B B WELL} {XD8 B B B WELL}}

# Every element has its gate on its own drain and its well on WELL; the
# two of a pair share their drain, so one conducts as a diode for each
# sign while the other blocks; the elements form one path from A to B.
foreach count {2 8 128} {
    test pseudores-spice-connections-$count "$count elements: gates on drains, back to back, wells on WELL, one path" -body {
        set found [instances [pseudores_spice [pseudores_dict count $count]] {^XP}]
        set gate_on_drain [lsort -unique [lmap x $found { expr {[lindex $x 1] eq [lindex $x 2]} }]]
        set wells [lsort -unique [lmap x $found { lindex $x 4 }]]
        set back_to_back 1
        foreach {a b} $found {
            if {[lindex $a 1] ne [lindex $b 1] || [lindex $a 3] eq [lindex $b 3]} { set back_to_back 0 }
        }
        set node A
        foreach x $found {
            lassign $x - d - s
            if {$node eq $s} { set node $d } elseif {$node eq $d} { set node $s } else { set node broken }
        }
        list [llength $found] $gate_on_drain $wells $back_to_back $node
    } -result [list $count 1 WELL 1 B]
}

test pseudores-spice-no-multiplier {no instance carries m=, one line per element and per dummy} -body {
    set lines [pseudores_spice [pseudores_dict count 10 dummies 3]]
    list [lsearch -all -regexp $lines {(?i)\sm=}] [llength [lsearch -all -regexp $lines {^X}]]
} -result {{} 16}

# ---- Files ----------------------------------------------------------------------------------------

test pseudores-three-files {a chain writes its .mag, .spice and .lef and nothing else} -body {
    set dir [fresh_build pseudores_files]
    wlk::pseudores [pseudores_dict]
    built_files $dir
} -result {/lef/pseudores_test.lef /mag/pseudores_test.mag /spice/pseudores_test.spice}

test pseudores-pins {the returned pins, the ring nets on metal1 and the chain's ends on metal3} -body {
    fresh_build pseudores_pins
    set pins [dict get [wlk::pseudores [pseudores_dict]] pins]
    lmap net {A B WELL VSS} { list $net [lindex [dict get $pins $net] 0] }
} -result {{A metal3} {B metal3} {WELL metal1} {VSS metal1}}

test pseudores-lef-uses {the LEF names its generator and gives VSS use ground} -body {
    set dir  [fresh_build pseudores_lef]
    wlk::pseudores [pseudores_dict]
    set text [file_text [file join $dir lef pseudores_test.lef]]
    set uses {}
    foreach net {A B WELL VSS} {
        regexp "PIN $net\\s.*?USE (\\w+) ;" $text -> use
        lappend uses $net $use
    }
    list [string match "# Generated by wimlayoutkit wlk::pseudores*" $text] $uses
} -result {1 {A SIGNAL B SIGNAL WELL SIGNAL VSS GROUND}}

test pseudores-refused-writes-nothing {a count past its bound leaves the build folder empty} -body {
    set dir [fresh_build pseudores_refused]
    catch {wlk::pseudores [pseudores_dict count 130]}
    files_under $dir
} -result {}
