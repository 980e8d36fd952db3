# ----------------------------------------------------------------------
# geom.test  Grid, boxes, loops and finger patterns
# ----------------------------------------------------------------------

source [file join $root tests helpers.tcl]

# ---- Grid ------------------------------------------------------------------------------

test grid-to-iu {um to 5 nm steps} -body {
    list [wlk::to_iu 1] [wlk::to_iu 0.005] [wlk::to_iu 0.42] [wlk::to_iu -0.5]
} -result {200 1 84 -100}

test grid-off {a value between grid steps is refused} -body {
    catch {wlk::to_iu 0.0025}
} -result 1

test grid-back {internal units back to um} -body {
    wlk::to_um 2297
} -result 11.485

test rule-length-and-area {length rules step by 5 nm, area rules by its square} -body {
    list [wlk::rule via1] [wlk::area_rule m3_area] [catch {wlk::rule m3_area}] [catch {wlk::area_rule via1}]
} -result {52 9600 1 1}

test via3-pads {a via3 is the 0.32 um tile in a 0.03 um metal3 pad and a 0.005 um metal4 pad} -body {
    wlk::via via3 100 100
} -result {{metal3 62 62 138 138} {metal4 67 67 133 133} {via3 68 68 132 132}}

test via-unknown-kind {a via kind that the library does not draw is refused} -body {
    catch {wlk::via via9 0 0} msg
    set msg
} -result {wlk: no via kind 'via9'}

# ---- Boxes and loops ------------------------------------------------------------------------

test box-union-orders {union is the same in both orders} -body {
    list [wlk::box_union {{0 0 2 2} {1 -1 3 1}}] [wlk::box_union {{1 -1 3 1} {0 0 2 2}}]
} -result {{0 -1 3 2} {0 -1 3 2}}

test loop-closed {the four sides of a loop cover its frame and not its hole} -body {
    set area 0
    foreach s [wlk::loop m1 {0 0 10 6} 2] {
        lassign $s l x1 y1 x2 y2
        incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    list $area [wlk::shapes_bbox [wlk::loop m1 {0 0 10 6} 2]]
} -result {80 {-2 -2 12 8}}

test loop-contacts-apart {contact strips of two sides keep their spacing at a corner} -body {
    set s [wlk::loop_contacts c {0 0 300 200} 34 72]
    lassign [lindex $s 0] l bx1 by1 bx2 by2
    lassign [lindex $s 2] l lx1 ly1 lx2 ly2
    list [expr {$bx1 - $lx2}] [expr {$ly1 - $by2}]
} -result {38 38}

test loop-contacts-short-side {a side too short for a strip gets none} -body {
    set s [wlk::loop_contacts c {0 0 300 60} 34 72]
    list [llength $s] [lindex $s 0] [lindex $s 1]
} -result {2 {c 38 -34 262 0} {c 38 60 262 94}}

# ---- Strip nets ---------------------------------------------------------------------------

test strips-abba {ABBA: drains outside and in the middle, source between} -body {
    wlk::row_strip_nets {A B B A} {A DA B DB} S
} -result {DA S DB S DA}

test strips-two-row {AB over BA} -body {
    list [wlk::row_strip_nets {A B} {A DA B DB} S] [wlk::row_strip_nets {B A} {A DA B DB} S]
} -result {{DA S DB} {DB S DA}}

test strips-conflict {fingers of two devices cannot share a drain} -body {
    list [catch {wlk::row_strip_nets {A B A B} {A DA B DB} S} msg] $msg
} -result {1 {wlk: fingers 1 and 2 (B, A) would share a drain}}

# ---- Common centroid ----------------------------------------------------------------------

# Mean finger position of each device over all rows, as {xA yA xB yB}.
proc centroids {rows} {
    foreach d {A B} { set sx($d) 0.0; set sy($d) 0.0; set n($d) 0 }
    set y 0
    foreach row $rows {
        set x 0
        foreach f $row {
            set sx($f) [expr {$sx($f) + $x}]
            set sy($f) [expr {$sy($f) + $y}]
            incr n($f)
            incr x
        }
        incr y
    }
    list [expr {$sx(A) / $n(A)}] [expr {$sy(A) / $n(A)}] [expr {$sx(B) / $n(B)}] [expr {$sy(B) / $n(B)}]
}

test centroid-patterns {A and B share a centroid in every pattern and even count} -body {
    set bad {}
    foreach pattern {abba abba_baab} {
        foreach nf {2 4 6 8 10} {
            lassign [centroids [wlk::pair_rows $pattern $nf]] xa ya xb yb
            if {$xa != $xb || $ya != $yb} { lappend bad "$pattern $nf" }
        }
    }
    set bad
} -result {}

test centroid-counts {each device has nf fingers} -body {
    set out {}
    foreach pattern {abba abba_baab} {
        set all [concat {*}[wlk::pair_rows $pattern 6]]
        lappend out [llength [lsearch -all $all A]] [llength [lsearch -all $all B]]
    }
    set out
} -result {6 6 6 6}
