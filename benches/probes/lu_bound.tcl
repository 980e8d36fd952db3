# ----------------------------------------------------------------------
# lu_bound.tcl  Rows at and past the computed latch-up bound
# ----------------------------------------------------------------------
# Run once by Magic from the project root; not part of make or CI. Each
# row is drawn unfolded and without a stripe at the library's bound and
# a few grid steps past it, then judged by Magic's full DRC rules.

set root [pwd]
lappend auto_path [file join $root tcl]
package require wimlayoutkit
wlk::set_build_dir [file join $root build probes lu_bound]

# long rows, so that the ring's ends reach no middle finger
set cases {
    one_row  pair      {cell x kit sky130A type pfet w 2 l 0.5 nf 64 pattern abba dummies 1 ring ntap ring_width 0.41 net VDDA}
    two_rows pair      {cell x kit sky130A type nfet w 2 l 1 nf 64 pattern abba_baab dummies 1 ring ptap ring_width 0.41 net VSS}
    chain    pseudores {cell x kit sky130A w 2 l 0.5 count 128 dummies 1 ring_width 0.41}
}

drc style drc(full)
drc euclidean on
foreach {name primitive params} $cases {
    set bound [wlk::rowcell_bound [list wlk::${primitive}_rowspec $params] 0]
    foreach steps {0 1 2 3 4 8} {
        set cell probe_${name}_$steps
        set spec [wlk::${primitive}_rowspec $params 1 [expr {$bound + $steps}]]
        wlk::finish_cell $cell wlk::$primitive [wlk::rowcell_draw $spec] "* probe\n.subckt $cell\n.ends\n"
        load $cell -silent
        select top cell
        drc check
        drc catchup
        set count 0
        set rules {}
        foreach {why boxes} [drc listall why] {
            incr count [llength $boxes]
            lappend rules [lindex [regexp -inline {\(([^)]+)\)$} $why] 1]
        }
        puts [format "%-9s w %s um (bound + %d steps): %d errors %s" $name \
                  [wlk::to_um [expr {$bound + $steps}]] $steps $count [lsort -unique $rules]]
    }
}
exit 0
