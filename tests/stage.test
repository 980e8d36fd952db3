# ----------------------------------------------------------------------
# stage.test  2gm-C stage: refusals, nets of both forms, SPICE view
# ----------------------------------------------------------------------

source [file join $root tests helpers.tcl]

# ---- Refused parameter dicts ------------------------------------------------------------

foreach {name key value} {
    form-unknown   form  sideways
    w-narrow       w_n   0.3
    l-short        l_p   0.4
    l-off-grid     l_n   4.003
    nf-zero        nf    0
    kit-nokit      kit   nokit
} {
    test stage-refuses-$name "refused: $key $value" -body {
        refused stage [stage_dict $key $value] $key $value
    } -result ok
}

# ---- Follower's cascode: refused past each bound, drawn just inside it -------------------

# w_n is 2 um and l_n 4 um: cas_w takes 2 um to 32 um in steps of w_n,
# cas_l takes 0.5 um to 4 um.
foreach {name key value} {
    cas-w-narrow    cas_w  1.995
    cas-w-wide      cas_w  34
    cas-w-multiple  cas_w  3
    cas-l-short     cas_l  0.495
    cas-l-long      cas_l  4.005
    cas-l-off-grid  cas_l  1.503
} {
    test stage-refuses-$name "refused: $key $value on the fall form" -body {
        refused stage [stage_dict form fall cas_w 8 cas_l 1.5 $key $value] $key $value
    } -result ok
}

foreach {name changes} {
    cas-w-least  {cas_w 2}
    cas-w-most   {cas_w 32}
    cas-l-least  {cas_l 0.5}
    cas-l-most   {cas_l 4}
} {
    test stage-accepts-$name "accepted: $changes on the fall form" -body {
        wlk::stage_check [stage_dict form fall cas_w 8 cas_l 1.5 {*}$changes]
    } -result {}
}

test stage-refuses-cas-rise {the rise form takes no cascode} -body {
    refused stage [stage_dict form rise cas_w 8 cas_l 1.5] cas_w 8
} -result ok

test stage-refuses-cas-half {cas_w without cas_l is refused, and the other way round} -body {
    list [refused stage [stage_dict form fall cas_w 8] cas_l {}] \
         [refused stage [stage_dict form fall cas_l 1.5] cas_w {}]
} -result {ok ok}

# Two follower fingers with two cascode fingers each: the units mirror
# about their shared S, and each cascode pair shares its VDDA strip.
test stage-cascode-row {the follower's row with its cascode, strip by strip} -body {
    wlk::stage_cascode_row 2 2 800 300
} -result {{{C 300} {C 300} {N 800} {N 800} {C 300} {C 300}} {D VDDA D S D VDDA D}}

test stage-cascode-row-odd {an odd count ends each unit on VDDA} -body {
    lindex [wlk::stage_cascode_row 3 1 800 300] 1
} -result {VDDA D S D VDDA D S}


proc stage_spice {form} {
    set dir [fresh_build stage$form]
    wlk::stage [stage_dict form $form]
    return [file_text [file join $dir spice stage_test.spice]]
}

# Each form: the diode's gate and drain on X, the follower's gate on IN
# and drain on the rail, every source and bulk on S.
foreach {form diode follower rail} {rise XN XP VSS fall XP XN VDDA} {
    test stage-spice-$form "the $form form's ports and devices" -body {
        set text [stage_spice $form]
        set lines [split $text \n]
        set out [list [lindex [regexp -inline -line {^\.subckt .*$} $text] 0]]
        foreach dev [list $diode $follower] {
            lappend out [lrange [lindex $lines [lsearch -glob $lines "${dev}1 *"]] 1 4]
        }
        lappend out [regexp {\mm=} $text] [llength [lsearch -all -regexp $lines {^X}]]
    } -result [list ".subckt stage_test IN X VDDA VSS S" {X X S S} [list $rail IN S S] 0 8]
}

# ---- Supply rails -------------------------------------------------------------------------

# Both rails run on metal3 across the whole cell, VDDA along the top edge
# and VSS along the bottom edge, so that stages in a row join by abutment.
foreach form {rise fall} {
    test stage-rails-$form "the $form form's rails span the cell" -body {
        fresh_build stagerails$form
        set made [wlk::stage [stage_dict form $form]]
        lassign [dict get $made bbox] x1 y1 x2 y2
        set out {}
        foreach net {VDDA VSS} edge [list $y2 $y1] {
            lassign [dict get $made pins $net] layer px1 py1 px2 py2
            lappend out $net $layer [expr {$px1 == $x1 && $px2 == $x2}] \
                [expr {$net eq "VDDA" ? $py2 == $edge : $py1 == $edge}]
        }
        set out
    } -result {VDDA metal3 1 1 VSS metal3 1 1}
}

# ---- Follower's cascode in the SPICE view and the drawing --------------------------------

proc cascode_spice {args} {
    set dir [fresh_build stagecascode]
    wlk::stage [stage_dict form fall cas_w 8 cas_l 1.5 {*}$args]
    return [split [file_text [file join $dir spice stage_test.spice]] \n]
}

# per follower finger four cascode fingers of its width, so the row ends
# on D; the dummies are as long as the cascode beside them
test stage-cascode-spice {followers from D to S, cascodes from VDDA to D, all on IN with bulk S} -body {
    set lines [cascode_spice]
    set out {}
    foreach pattern {{^XN\d} {^XC\d} {^XDN\d}} {
        set found [lsearch -all -inline -regexp $lines $pattern]
        lappend out [llength $found] [lsort -unique [lmap x $found { lrange $x 1 4 }]] \
                    [lsort -unique [lmap x $found { lrange $x end-1 end }]]
    }
    set out
} -result {2 {{D IN S S}} {{L=4 W=2}} 8 {{VDDA IN D S}} {{L=1.5 W=2}} 2 {{D S S S}} {{L=1.5 W=2}}}

test stage-cascode-fold {a folded follower folds its cascode fingers the same way} -body {
    set lines [cascode_spice w_n 40 cas_w 80]
    list [lindex [wlk::stage_plan [stage_dict form fall w_n 40 cas_w 80 cas_l 1.5]] 0] \
         [llength [lsearch -all -regexp $lines {^XN\d}]] [llength [lsearch -all -regexp $lines {^XC\d}]]
} -result {{2 4000 0} 4 8}

# the drain net between follower and cascode has no port and no label
test stage-cascode-ports {the cascode adds no port} -body {
    fresh_build stagecascodeports
    lsort [dict keys [dict get [wlk::stage [stage_dict form fall cas_w 8 cas_l 1.5]] pins]]
} -result {IN S VDDA VSS X}

test stage-no-cascode-buses {without the cascode the follower's row has its two buses} -body {
    lmap form {rise fall} { dict get [lindex [wlk::stage_islands [stage_dict form $form]] 0] buses }
} -result {{X S} {VDDA S}}
