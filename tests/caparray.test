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
