# ----------------------------------------------------------------------
# mirror.test  Cascode mirror: refusals, placement, written views
# ----------------------------------------------------------------------

source [file join $root tests helpers.tcl]

# ---- Refused parameter dicts ------------------------------------------------------------

foreach {name key value named} {
    count-zero        ratio   {4 0}       0
    count-not-whole   ratio   {4 2.5}     2.5
    count-odd         ratio   {3 1}       {3 1}
    cannot-centre     ratio   {6 2 2 2}   {6 2 2 2}
    one-branch        ratio   {4}         4
    cas-l-short       cas_l   0.3         0.3
    cas-l-long        cas_l   25          25
    cas-l-over-l      cas_l   10          10
    cas-w-differs     cas_w   5           5
    unknown-type      type    jfet        jfet
    kit-nokit         kit     nokit       nokit
    ring-type         ring    dnw         dnw
    net-is-port       net     OUT1        OUT1
} {
    test mirror-refuses-$name "refused: $key $value" -body {
        refused mirror [mirror_dict $key $value] $key $named
    } -result ok
}

test mirror-refuses-pfet-in-ptap {a pfet mirror needs an n-tap ring} -body {
    refused mirror [mirror_dict type pfet] ring ptap
} -result ok

# ---- Placement -----------------------------------------------------------------------------

# x of each branch's pairs over all rows, and y as the row index
proc branch_centroids {rows} {
    set sum {}
    foreach row $rows y [lsearch -all $rows *] {
        foreach b $row x [lsearch -all $row *] {
            dict lappend sum $b [list $x $y]
        }
    }
    set out {}
    foreach b [lsort -integer [dict keys $sum]] {
        set pts [dict get $sum $b]
        set n [llength $pts]
        lappend out [list [expr {[tcl::mathop::+ {*}[lmap p $pts { lindex $p 0 }]] / double($n)}] \
                          [expr {[tcl::mathop::+ {*}[lmap p $pts { lindex $p 1 }]] / double($n)}]]
    }
    return [lsort -unique $out]
}

test mirror-place-two-rows {12 4 4 4: two rows, the lower the upper reversed, one centroid} -body {
    set rows [wlk::mirror_rows {12 4 4 4}]
    list [llength $rows] [expr {[lindex $rows 1] eq [lreverse [lindex $rows 0]]}] \
         [llength [branch_centroids $rows]]
} -result {2 1 1}

# the filter's mirrors with the feed at four times a stage's units
test mirror-place-feed-scaled {12 4 4 16 and 16 4 4: two rows each, one centroid} -body {
    lmap ratio {{12 4 4 16} {16 4 4}} {
        set rows [wlk::mirror_rows $ratio]
        list [llength $rows] [expr {[lindex $rows 1] eq [lreverse [lindex $rows 0]]}] \
             [llength [branch_centroids $rows]]
    }
} -result {{2 1 1} {2 1 1}}

test mirror-place-palindrome {4 4 2: one palindromic row, the odd branch at its centre} -body {
    set rows [wlk::mirror_rows {4 4 2}]
    list $rows [llength [branch_centroids $rows]]
} -result {{{0 1 2 1 0}} 1}

test mirror-place-interleaves {the deal takes the branch with most left first, in turn} -body {
    list [wlk::deal {3 1 1 1}] [wlk::deal {1 3}]
} -result {{0 0 0 1 2 3} {1 1 0 1}}

# ---- Written cell ----------------------------------------------------------------------------

test mirror-three-files {a mirror writes its .mag, .spice and .lef} -body {
    set dir [fresh_build mirror3]
    wlk::mirror [mirror_dict]
    built_files $dir
} -result {/lef/mirror_test.lef /mag/mirror_test.mag /spice/mirror_test.spice}

test mirror-spice-instances {one instance per finger, dummies included, and no m=} -body {
    set dir [fresh_build mirrorsp]
    wlk::mirror [mirror_dict]
    set text [file_text [file join $dir spice mirror_test.spice]]
    set inst [lsearch -all -inline -regexp [split $text \n] {^X}]
    # 10 units of M and C, and one dummy at each end of the one row
    list [llength $inst] [regexp {\mm=} $text] \
         [lindex [regexp -inline -line {^\.subckt .*$} $text] 0]
} -result {22 0 {.subckt mirror_test IN OUT1 OUT2 VSS}}

test mirror-spice-series {each unit's M and C share a node of their own} -body {
    set rows {}
    foreach inst [wlk::mirror_instances [mirror_dict]] {
        lassign $inst name nets
        if {[string match XM* $name]} { dict set m [string range $name 2 end] [lindex $nets 0] }
        if {[string match XC* $name]} { dict set c [string range $name 2 end] [lindex $nets 2] }
    }
    set same 0
    dict for {k x} $m { if {[dict get $c $k] eq $x} { incr same } }
    list $same [llength [lsort -unique [dict values $m]]]
} -result {10 10}
