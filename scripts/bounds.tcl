# ----------------------------------------------------------------------
# bounds.tcl  Latch-up bounds and tap distances of the primitives
# ----------------------------------------------------------------------
# Run from the project root with tclsh; prints the bounds that the
# library computes and, for each dict named, the largest distance from
# a diffusion to a tap contact beside it as drawn.

set root [pwd]
lappend auto_path [file join $root tcl]
package require wimlayoutkit

# ---- Bounds -------------------------------------------------------------------------

proc um {iu} { return [wlk::um_text [wlk::to_um $iu]] }

set pair   {cell x kit sky130A type nfet w 2 l 1 nf 4 dummies 1 ring ptap net VSS}
set mirror {cell x kit sky130A type nfet w 2 l 2 cas_w 2 cas_l 0.5 dummies 1 ring ptap net VSS}
set stage  {cell x kit sky130A form rise w_n 2 l_n 1 w_p 2 l_p 1 nf 2 dummies 1}

puts [format "%-31s %-9s %-9s %-9s %s" bound "n 0.41" "n 2" "p 0.41" "p 2"]
foreach {what build stripes} {
    "pair, one row"                  {pair_rowspec   {pattern abba}}      0
    "pair, two rows"                 {pair_rowspec   {pattern abba_baab}} 0
    "pair, two rows with a stripe"   {pair_rowspec   {pattern abba_baab}} 1
    "mirror, one row"                {mirror_rowspec {ratio {2 4}}}       0
    "mirror, two rows"               {mirror_rowspec {ratio {4 4}}}       0
    "mirror, two rows with a stripe" {mirror_rowspec {ratio {4 4}}}       1
    "stage, NMOS and PMOS"           {stage_island   {}}                  0
} {
    lassign $build proc changes
    set base [set [lindex [split $proc _] 0]]
    set out {}
    foreach type {n p} {
        foreach width {0.41 2} {
            set params [dict merge $base $changes [list ring_width $width]]
            if {$proc eq "stage_island"} {
                set command [list wlk::$proc $params [string toupper $type]]
            } else {
                if {$type eq "p"} { set params [dict merge $params {type pfet ring ntap net VDDA}] }
                set command [list wlk::$proc $params]
            }
            lappend out [um [wlk::rowcell_bound $command $stripes]]
        }
    }
    puts [format "%-31s %-9s %-9s %-9s %s" $what {*}$out]
}
set chain {cell x kit sky130A w 1 l 1 count 2 dummies 1}
puts [format "%-31s %s" "pseudores w, 0.41 um rings"   [um [wlk::pseudores_w_most [dict merge $chain {ring_width 0.41}]]]]
puts [format "%-31s %s" "pseudores w, 2 um rings"      [um [wlk::pseudores_w_most [dict merge $chain {ring_width 2}]]]]
foreach l {0.5 1 2 5 20} {
    puts [format "%-31s %s" "pseudores count, l $l um" [wlk::pseudores_count_most [wlk::to_iu $l]]]
}
puts [format "%-31s %s" "caparray least w, shield on"  [wlk::cap_w_least on]]
puts [format "%-31s %s" "caparray least w, shield off" [wlk::cap_w_least off]]
puts [format "%-31s %s" "caparray least l, w < 3 um"   [wlk::cap_l_min_um 0]]
puts [format "%-31s %s" "caparray least l, w >= 3 um"  [wlk::cap_l_min_um 3]]
foreach bands {2 3 4 8} {
    puts [format "%-31s %s, w < 3 um; %s, w >= 3 um" "caparray least l, $bands bands" \
              [wlk::cap_l_min_um 0 $bands] [wlk::cap_l_min_um 3 $bands]]
}

# ---- Tap distances of drawn dicts --------------------------------------------------------

# The largest distance of a row of width w whose tap contacts lie d_below
# and d_above from its edges: the nearer side reaches the whole row, or
# the two sides meet at its middle.
proc row_distance {w d_below d_above} {
    return [expr {min($w + $d_below, $w + $d_above, ($w + $d_below + $d_above) / 2.0)}]
}

proc drawn_specs {primitive params} {
    switch -- $primitive {
        pair - mirror {
            lassign [wlk::${primitive}_plan $params] k fw stripes
            return [list [dict replace [wlk::${primitive}_rowspec $params $k $fw] stripes $stripes]]
        }
        stage { return [wlk::stage_islands $params] }
        pseudores {
            return [list [wlk::pseudores_rowspec $params 1 [wlk::to_iu [dict get $params w]]]]
        }
    }
    return {}
}

if {[llength $argv]} { puts "\ncell                      fold  stripes  largest distance (um)" }
foreach path $argv {
    set params [wlk::read_params $path]
    set primitive [dict get $params primitive]
    set params [dict remove $params primitive]
    set specs [drawn_specs $primitive $params]
    if {$specs eq {}} { continue }
    set worst 0
    set folds {}
    set stripes {}
    foreach spec $specs {
        set w [dict get $spec w]
        foreach m [dict get [wlk::rowcell_draw $spec] margins] {
            set worst [expr {max($worst, [row_distance $w {*}$m])}]
        }
        lappend stripes [expr {[dict exists $spec stripes] ? [dict get $spec stripes] : 0}]
    }
    switch -- $primitive {
        pair - mirror { set folds [lindex [wlk::${primitive}_plan $params] 0] }
        stage         { set folds [lmap p [wlk::stage_plan $params] { lindex $p 0 }] }
        pseudores     { set folds 1 }
    }
    puts [format "%-25s %-5s %-8s %.3f" [dict get $params cell] [join $folds /] [join $stripes /] \
              [expr {$worst * $wlk::rule_nm(grid) / 1000.0}]]
}
