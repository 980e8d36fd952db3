# ----------------------------------------------------------------------
# cascode.tcl  Fall stage's VDDA ripple against its follower's cascode
# ----------------------------------------------------------------------
# Run once as `tclsh sizing/cascode.tcl OUTDIR` from the project root
# to choose fall_cascode of sizing/size.tcl. It prints one line for each
# cascode and corner, the cascode given per follower finger.

source [file join [file dirname [file normalize [info script]]] nextract.tcl]
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require wimlayoutkit

namespace eval sizing {
    variable cascode_tried {{} {10 0.5} {10 1} {8 1.5} {8 2} {16 1.5} {32 0.5}}
    variable cascode_corners {ss 0 3.0 ff 0 3.6}
}

# SPICE view of a stage of the filter, cascode {W L} per follower
# finger or none.
proc sizing::stage_view {name form cascode} {
    set params [list cell $name kit sky130A form $form w_n 2 l_n 4 w_p 2 l_p 4 nf 2 dummies 1 ring_width 0.41]
    if {$cascode ne {}} { lappend params cas_w [lindex $cascode 0] cas_l [lindex $cascode 1] }
    wlk::stage_check $params
    return [wlk::spice_subckt wlk::stage $name {IN X VDDA VSS S} [wlk::stage_instances $params] {}]
}

proc sizing::cascode_run {cascode corner temp vdd folder} {
    set run [sizing::models $corner]
    append run ".temp $temp\n.param vdd=$vdd vcm=0.9 istage=3.333e-9 cstage=14.3p\n"
    append run [sizing::stage_view stage_rise rise {}] [sizing::stage_view stage_fall fall $cascode]
    set out [sizing::ngspice cascode.sp $folder $run]
    return [lmap name {ripple_100 ripple_1k level head gain_1} { sizing::printed $out $name }]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh sizing/cascode.tcl OUTDIR"
        exit 2
    }
    set outdir [file normalize [lindex $::argv 0]]
    puts [format "%-10s %-8s %10s %10s %9s %9s %9s" cascode corner "100 Hz" "1 kHz" "IN - X" "VDDA - S" "gain"]
    foreach cascode $sizing::cascode_tried {
        foreach {corner temp vdd} $sizing::cascode_corners {
            set tag [expr {$cascode eq {} ? "none" : [join $cascode x]}]
            lassign [sizing::cascode_run $cascode $corner $temp $vdd [file join $outdir $tag$corner$temp]] \
                r100 r1k level head gain
            puts [format "%-10s %-8s %7.1f dB %7.1f dB %7.4f V %7.4f V %6.4f dB" \
                      $tag "$corner $temp C" $r100 $r1k $level $head $gain]
        }
    }
}
