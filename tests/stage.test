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

# ---- SPICE view --------------------------------------------------------------------------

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
