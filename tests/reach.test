# ----------------------------------------------------------------------
# reach.test  Latch-up reach: bounds, folds, stripes, least array sizes
# ----------------------------------------------------------------------

source [file join $root tests helpers.tcl]

# ---- Helpers -------------------------------------------------------------------------------

# Bound in um of a row-cell builder, with or without stripes.
proc bound_um {build stripes} {
    return [wlk::to_um [wlk::rowcell_bound $build $stripes]]
}

# Plan of a primitive's dict with w set to um, as {k width_um stripes}.
proc plan_at {primitive params key um} {
    set plans [wlk::${primitive}_plan [dict replace $params $key $um]]
    if {$primitive eq "stage"} {
        set plans [lindex $plans [expr {$key eq "w_n" ? 0 : 1}]]
    }
    lassign $plans k fw stripes
    return [list $k [wlk::to_um $fw] $stripes]
}

# One grid step past a length in um.
proc past {um} { return [wlk::to_um [expr {[wlk::to_iu $um] + 1}]] }

# ---- Reach of one row --------------------------------------------------------------------

test reach-w-max-both-orders {the bound of a row takes the nearer side the same in either order} -body {
    list [wlk::reach_w_max 200 900] [wlk::reach_w_max 900 200]
} -result {4864 4864}

test reach-w-max-both-sides {taps close on both sides reach the middle from both} -body {
    list [wlk::reach_w_max 240 452] [wlk::reach_w_max 452 240]
} -result {5272 5272}

# With stripes the two rows lie at unequal distances from their taps, so
# their bounds differ; a cell fits up to the lesser of the two only.
test reach-w-max-least-row {a cell fits up to its least row's bound, whichever row that is} -body {
    set spec [dict replace [wlk::mirror_rowspec [mirror_dict ratio {4 4}] 1 400] stripes 1]
    set rows [lmap m [dict get [wlk::rowcell_draw $spec] margins] { wlk::reach_w_max {*}$m }]
    set least [tcl::mathfunc::min {*}$rows]
    list [expr {[lindex $rows 0] != [lindex $rows 1]}] \
         [wlk::rowcell_fits [dict replace $spec w $least]] \
         [wlk::rowcell_fits [dict replace $spec w [expr {$least + 1}]]]
} -result {1 1 0}

test reach-no-fold-fits {a ring that no fold can bring within reach is an error, not a cell} -body {
    set build [list apply {{k fw} {
        dict replace [wlk::pair_rowspec [pair_dict] $k $fw] ring_width 6000
    }}]
    catch {wlk::rowcell_plan $build 400} msg
    set msg
} -result {wlk: no fold of a 2.000 um finger fits the latch-up reach}

# ---- Bounds: the value itself is drawn as given, one step past is not -------------------------

# Each row: primitive, builder dict, key, stripes of the bound, and the
# plan expected one grid step past it (k and stripes; the width follows).
set cases {
    pair-row-ptap    pair   {type nfet ring ptap net VSS}                        w   0 {2 0}
    pair-row-ntap    pair   {type pfet ring ntap net VDDA}                       w   0 {2 0}
    pair-row-dnw     pair   {type nfet ring dnw net PW nwell_net VDDA}           w   0 {2 0}
    pair-row-wide    pair   {type nfet ring ptap net VSS ring_width 2}           w   0 {2 0}
    pair-rows        pair   {type nfet pattern abba_baab nf 4}                   w   0 {1 1}
    pair-rows-stripe pair   {type nfet pattern abba_baab nf 4 ring dnw net S nwell_net S} w 1 {2 1}
    mirror-row       mirror {ratio {2 4}}                                        w   0 {2 1}
    mirror-rows      mirror {type pfet ring ntap net VDDA ratio {4 4}}           w   0 {1 1}
    mirror-rows-stripe mirror {type pfet ring ntap net VDDA ratio {4 4}}         w   1 {2 1}
    stage-rise-n     stage  {form rise}                                          w_n 0 {2 0}
    stage-rise-p     stage  {form rise}                                          w_p 0 {2 0}
    stage-fall-n     stage  {form fall ring_width 2}                             w_n 0 {2 0}
    stage-fall-p     stage  {form fall ring_width 2}                             w_p 0 {2 0}
}

proc case_dict {primitive changes} {
    return [${primitive}_dict {*}$changes]
}

proc case_build {primitive params key} {
    switch -- $primitive {
        pair   { return [list wlk::pair_rowspec $params] }
        mirror { return [list wlk::mirror_rowspec $params] }
        stage  { return [list wlk::stage_island $params [expr {$key eq "w_n" ? "N" : "P"}]] }
    }
}

foreach {name primitive changes key stripes beyond} $cases {
    set params [case_dict $primitive $changes]
    set bound  [bound_um [case_build $primitive $params $key] $stripes]

    test reach-bound-$name-inside "$name: the bound $bound um is drawn unfolded" -body {
        plan_at $primitive $params $key $bound
    } -result [list 1 $bound $stripes]

    test reach-bound-$name-past "$name: one grid step past the bound is folded or striped" -body {
        lassign [plan_at $primitive $params $key [past $bound]] k fw s
        list $k $s
    } -result $beyond
}

# The cascode's bus above the follower's row lowers that row's bound.
# With one cascode finger per follower finger, cas_w follows w_n.
test reach-bound-stage-cascode {a fall stage with its cascode is unfolded at its bound and folded past it} -body {
    set params [stage_dict form fall cas_w 2 cas_l 1.5]
    set bound  [bound_um [list wlk::stage_island $params N] 0]
    set plain  [bound_um [list wlk::stage_island [stage_dict form fall] N] 0]
    set out [expr {$bound < $plain}]
    foreach um [list $bound [past $bound]] {
        lappend out [lindex [wlk::stage_plan [dict replace $params w_n $um cas_w $um]] 0 0]
    }
    set out
} -result {1 1 2}

test reach-bound-row-value {a row of the pair is folded above 26.36 um with a 0.41 um ring} -body {
    bound_um [list wlk::pair_rowspec [pair_dict]] 0
} -result 26.360

test reach-bound-drawn {a pair at its bound writes its cell} -body {
    fresh_build reachbound
    set bound [bound_um [list wlk::pair_rowspec [pair_dict]] 0]
    dict get [wlk::pair [pair_dict w $bound]] cell
} -result pair_test

# ---- Folds -------------------------------------------------------------------------------

test reach-fold-60 {a pair of 60 um by 20 um fingers folds each into three of 20 um} -body {
    set dir [fresh_build fold60]
    wlk::pair [pair_dict w 60 l 20]
    set text [file_text [file join $dir spice pair_test.spice]]
    set lines [lsearch -all -inline -regexp [split $text \n] {^X[AB]}]
    list [wlk::pair_plan [pair_dict w 60 l 20]] [llength $lines] [lsort -unique [lmap x $lines { lindex $x end }]]
} -result {{3 4000 0} 12 W=20}

test reach-fold-rounded {a fold off the grid is rounded to the nearest step} -body {
    wlk::pair_plan [pair_dict w 49.575]
} -result {2 4958 0}

test reach-fold-mirror-ratio {a folded mirror keeps its ratio in twice the units} -body {
    set dir [fresh_build foldmirror]
    wlk::mirror [mirror_dict w 40 cas_w 40 ratio {2 4}]
    set text [file_text [file join $dir spice mirror_test.spice]]
    set units {}
    foreach line [split $text \n] {
        if {[regexp {^XC\d+ (\S+) } $line -> out]} { dict incr units $out }
    }
    list [wlk::mirror_plan [mirror_dict w 40 cas_w 40 ratio {2 4}]] [lsort -stride 2 $units]
} -result {{2 4000 1} {IN 4 OUT1 8}}

test reach-fold-stage {a stage folds each device on its own} -body {
    wlk::stage_plan [stage_dict w_n 2 w_p 60]
} -result {{1 400 0} {3 4000 0}}

# ---- Stripes -------------------------------------------------------------------------------

proc taps_of {shapes layer} {
    return [lsearch -all -inline -index 0 $shapes $layer]
}

test reach-stripe-drawn {two rows of 20 um fingers take one n-tap stripe between them} -body {
    set params [pair_dict type pfet ring ntap net VDDA pattern abba_baab w 20]
    set draw   [wlk::pair_draw $params]
    set rows   [dict get $draw rows]
    set upper  [dict get [lindex $rows 0] dy]
    set lower  [expr {[dict get [lindex $rows 1] dy] + [wlk::to_iu 20]}]
    set bands  {}
    foreach s [taps_of [dict get $draw shapes] mvnsd] {
        lassign $s - x1 y1 x2 y2
        if {$y1 > $lower && $y2 < $upper} { lappend bands $s }
    }
    list [wlk::pair_plan $params] [llength $bands]
} -result {{1 4000 1} 1}

test reach-stripe-spice {a stripe leaves the SPICE view as it was} -body {
    set params [pair_dict type pfet ring ntap net VDDA pattern abba_baab w 20]
    set dir [fresh_build stripespice]
    wlk::pair $params
    set with [file_text [file join $dir spice pair_test.spice]]
    set rows [lsearch -all -inline -regexp [split $with \n] {^X}]
    list [llength $rows] [lsort -unique [lmap x $rows { lindex $x end }]]
} -result {8 W=20}

# ---- Least sizes of the capacitor array ------------------------------------------------------

foreach {shield least} {on 3.135 off 1.54} {
    test reach-cap-w-$shield "the least unit width with the shield $shield is $least um" -body {
        wlk::cap_w_least $shield
    } -result $least

    test reach-cap-w-$shield-past "a unit one step narrower is refused with the least value" -body {
        set w [wlk::to_um [expr {[wlk::to_iu $least] - 1}]]
        set params [caparray_dict shield $shield w $w l 10]
        set msg [refused caparray $params w $w]
        list $msg [string match "*least legal value $least um*" [lindex [list [catch {wlk::caparray_check $params} m] $m] 1]]
    } -result {ok 1}

    test reach-cap-w-$shield-inside "a unit of the least width is drawn" -body {
        fresh_build capleast$shield
        dict get [wlk::caparray [caparray_dict shield $shield w $least l 10]] cell
    } -result caparray_test
}

foreach {name w least} {narrow 2.995 7.2 wide 3 7.4} {
    test reach-cap-l-$name "a $w um unit is at least $least um long" -body {
        wlk::cap_l_min_um $w
    } -result $least

    # the narrow unit's least length is the range's lower end
    test reach-cap-l-$name-past "a $w um unit one step shorter is refused with the least value" -body {
        set l [wlk::to_um [expr {[wlk::to_iu $least] - 1}]]
        set params [caparray_dict shield off w $w l $l]
        catch {wlk::caparray_check $params} msg
        list [refused caparray $params l $l] [string match "* $least *" $msg]
    } -result {ok 1}

    test reach-cap-l-$name-inside "a $w um unit $least um long is drawn" -body {
        fresh_build capl$name
        dict get [wlk::caparray [caparray_dict shield off w $w l $least]] cell
    } -result caparray_test
}

# ---- Fixed cells at the bounds -------------------------------------------------------------

# The extreme cells drawn at a bound must stay at it, so that sign-off's
# drc judges the bound that the library computes.
proc extreme {name} {
    return [dict remove [wlk::read_params [file join $::root tests cases extremes $name.dict]] primitive]
}

foreach {cell primitive key stripes} {
    ext_pair_bound_ntap   pair   w   0
    ext_pair_bound_ptap   pair   w   0
    ext_pair_bound2_ptap  pair   w   0
    ext_pair_bound2s_dnw  pair   w   1
    ext_mirror_bound_n    mirror w   0
    ext_mirror_bound2_p   mirror w   0
    ext_mirror_bound2s_p  mirror w   1
    ext_stage_bound_rise  stage  w_n 0
    ext_stage_bound_rise  stage  w_p 0
    ext_stage_bound_fall  stage  w_n 0
    ext_stage_bound_fall  stage  w_p 0
} {
    test reach-extreme-$cell-$key "$cell holds $key at its computed bound" -body {
        set params [extreme $cell]
        set bound [bound_um [case_build $primitive $params $key] $stripes]
        expr {[dict get $params $key] == $bound}
    } -result 1
}

test reach-extreme-caparray {the unshielded bound array is at the least length of a 3 um unit} -body {
    set params [extreme ext_caparray_bound]
    list [dict get $params w] [expr {[dict get $params l] == [wlk::cap_l_min_um [dict get $params w]]}]
} -result {3 1}

# The arrays of groups that share rows stand at the least length of
# their rows' bands.
foreach cell {ext_caparray_groups_min ext_caparray_groups_uneven ext_caparray_groups_many
              ext_caparray_groups_bottoms ext_caparray_groups_spares ext_caparray_groups_island} {
    test reach-extreme-$cell "$cell is at the least length of its rows' bands" -body {
        set params  [extreme $cell]
        lassign [dict get $params grid] rows cols
        set pattern [wlk::caparray_pattern [dict get $params counts] $rows $cols]
        set bands   [tcl::mathfunc::max {*}[lmap row $pattern { llength [wlk::caparray_row_groups $row] }]]
        expr {[dict get $params l] == [wlk::cap_l_min_um [dict get $params w] $bands] && $bands > 1}
    } -result 1
}

# ---- Sign-off list ---------------------------------------------------------------------------

test reach-signoff-lists-all {signoff/lib.toml lists every fixture, extreme and front-end cell, and no other} -body {
    set text [file_text [file join $root signoff lib.toml]]
    set listed [lsort [regexp -all -inline {[a-z][a-z0-9_]+} \
                           [lindex [regexp -inline {cells\s*=\s*\[([^\]]*)\]} $text] 1]]]
    set files {}
    foreach dir {tests/fixtures/legal-size-draws tests/cases/extremes params/afe} {
        foreach path [glob -directory [file join $root $dir] *.dict] {
            lappend files [file rootname [file tail $path]]
        }
    }
    expr {$listed eq [lsort $files] ? "equal" : "listed $listed, files [lsort $files]"}
} -result equal

# ---- Bounds script ---------------------------------------------------------------------------

proc bounds_lines {args} {
    set out [exec tclsh [file join $::root scripts bounds.tcl] {*}$args]
    return [lsearch -all -inline -regexp [split $out \n] {^(ext|draw)_}]
}

proc extreme_path {name} {
    return [file join $::root tests cases extremes $name.dict]
}

# A row at its bound has gate contacts 1.20 um below it and buses 2.26 um
# above, so its middle lies (26.36 + 1.20 + 2.26) / 2 = 14.91 um from both.
test reach-script-bound-cell {the script gives a row at its bound 14.91 um to its taps} -body {
    bounds_lines [extreme_path ext_pair_bound_ntap]
} -result {{ext_pair_bound_ntap       1     0        14.910}}

test reach-script-both-orders {each dict's line is the same in either order of the dicts} -body {
    set a [extreme_path ext_pair_wide_ptap]
    set b [extreme_path ext_stage_min_rise]
    set ab [bounds_lines $a $b]
    set ba [bounds_lines $b $a]
    list [expr {[lindex $ab 0] eq [lindex $ba 1]}] [expr {[lindex $ab 1] eq [lindex $ba 0]}] \
         [lindex [lindex $ab 0] end] [lindex [lindex $ab 1] end]
} -result {1 1 14.438 1.180}

test reach-script-missing {a missing dict fails the script} -body {
    catch {bounds_lines [file join $::root tests cases extremes no_such_cell.dict]}
} -result 1

test reach-script-garbled {a dict that is not a dict fails the script} -body {
    set path [file join [fresh_build boundsgarbled] garbled.dict]
    set fh [open $path w]
    puts $fh "primitive pair\ncell \x7bunclosed"
    close $fh
    catch {bounds_lines $path}
} -result 1
