# ----------------------------------------------------------------------
# nextract.tcl  n of the 5 V devices from ngspice operating points
# ----------------------------------------------------------------------
# Each run copies a hand-written deck of sizing/ into its own folder
# with a generated run.sp (models, temperature, parameters) and runs
# ngspice in batch mode on one thread.

namespace eval sizing {
    variable here      [file dirname [file normalize [info script]]]
    variable slope_step 0.05
    variable agree      0.03
    variable vds        1.0
}
source [file join $sizing::here paper.tcl]

# ---- ngspice runs ------------------------------------------------------------------

# Kit model lines for a MOSFET corner, a resistor and capacitor corner
# (typical, high or low) and mismatch on or off: the kit's continuous
# ("combined") models, included as sign-off includes them.
proc sizing::models {corner {cap typical} {mismatch 0}} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    if {$corner ni {tt ss ff sf fs}} { error "sizing::models: no corner '$corner'" }
    switch -- $cap {
        typical { set rc nom;  set rescap res_typical__cap_typical }
        high    { set rc high; set rescap res_high__cap_high }
        low     { set rc low;  set rescap res_low__cap_low }
        default { error "sizing::models: no capacitor corner '$cap'" }
    }
    set text ".param MC_MM_SWITCH=[expr {$mismatch ? 1 : 0}]\n.param MC_PR_SWITCH=0\n"
    append text ".param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n"
    set files [list \
        continuous/parameters_fet_$corner.spice continuous/parameters_res_$rc.spice \
        continuous/parameters_cap_$rc.spice continuous/models_global.spice \
        continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
        continuous/models_resistors.spice continuous/models_capacitors.spice \
        corners/$corner.spice corners/$corner/specialized_cells.spice \
        rescap/$rescap.spice rescap/${rescap}__lin.spice]
    foreach f $files { append text ".include [file join $kit $f]\n" }
    return $text
}

# Runs a deck of sizing/ in a fresh folder with run.sp holding the given
# text, and returns ngspice's output. Any failure is an error.
proc sizing::ngspice {deck folder run_text} {
    variable here
    if {[auto_execok ngspice] eq {}} { error "sizing::ngspice: ngspice is not on PATH" }
    file delete -force $folder
    file mkdir $folder
    file copy [file join $here $deck] $folder
    set fh [open [file join $folder run.sp] w]
    puts -nonewline $fh $run_text
    close $fh
    set fh [open [file join $folder .spiceinit] w]
    puts $fh "set num_threads=1"
    close $fh
    set here_dir [pwd]
    cd $folder
    set code [catch {exec ngspice -b $deck 2>@1} out]
    cd $here_dir
    set fh [open [file join $folder ngspice.out] w]
    puts $fh $out
    close $fh
    if {$code} {
        error "sizing::ngspice: $deck failed in $folder: [lindex [split $out \n] end]"
    }
    foreach line [split $out \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "sizing::ngspice: $deck in $folder: $line"
        }
    }
    return $out
}

# Value printed by ngspice as "NAME = NUMBER"; exactly one is required.
proc sizing::printed {out name} {
    set pattern "^[string map {( \\( ) \\) [ \\[ ] \\] . \\.} $name]\\s*=\\s*(\\S+)\$"
    set found {}
    foreach line [split $out \n] {
        if {[regexp $pattern [string trim $line] -> value]} { lappend found $value }
    }
    if {[llength $found] != 1} {
        error "sizing::printed: '$name' printed [llength $found] times"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value]} {
        error "sizing::printed: '$name' is '$value', not a number"
    }
    return $value
}

# ---- n at one current ----------------------------------------------------------------

# Operating point of one device type at current i (A) and its n, from gm
# and from the slope of ln I against VGS over +/-5 % of i.
proc sizing::n_point {type w l i temp corner folder} {
    variable vds
    variable slope_step
    if {$type ni {nfet pfet}} { error "sizing::n_point: no device type '$type'" }
    foreach name {w l i} { sizing::positive n_point $name [set $name] }
    set run [sizing::models $corner]
    append run ".temp $temp\n.param w=$w l=$l i0=$i vds=$vds\n"
    set out [sizing::ngspice n_$type.sp $folder $run]

    set m "@m.x1.msky130_fd_pr__${type}_g5v0d10v5"
    set id  [expr {abs([sizing::printed $out $m\[id\]])}]
    set gm  [sizing::printed $out $m\[gm\]]
    set gds [sizing::printed $out $m\[gds\]]
    set vg  {}
    foreach k {1 2 3} { lappend vg [sizing::printed $out v(g$k)] }
    set top [expr {$type eq "nfet" ? 0.0 : 3.3}]
    lassign [lmap v $vg { expr {abs($v - $top)} }] vgs vgs_lo vgs_hi

    sizing::positive n_point gm $gm
    set phi   [sizing::phi_t $temp]
    set n_gm  [expr {$id / ($gm * $phi)}]
    set step  [expr {log((1 + $slope_step) / (1 - $slope_step))}]
    set n_sl  [expr {($vgs_hi - $vgs_lo) / ($phi * $step)}]
    return [dict create type $type w $w l $l temp $temp corner $corner i $i id $id \
                        vgs $vgs gm $gm gds $gds n_gm $n_gm n_slope $n_sl \
                        diff [expr {$n_sl / $n_gm - 1}]]
}

# The two estimates of n must agree within 3 %.
proc sizing::n_check {point} {
    variable agree
    set diff [dict get $point diff]
    if {abs($diff) > $agree} {
        error [format "sizing::n_check: %s at %.3g A, %s C: n from gm %.3f and from the slope %.3f differ by %+.1f %%, over %.0f %%" \
                   [dict get $point type] [dict get $point i] [dict get $point temp] \
                   [dict get $point n_gm] [dict get $point n_slope] [expr {100 * $diff}] \
                   [expr {100 * $agree}]]
    }
    return $point
}

# ---- Table ---------------------------------------------------------------------------

# Rows of n for both devices at each temperature and current, tt.
proc sizing::n_table {sizes temps currents folder} {
    set rows {}
    set k 0
    foreach temp $temps {
        foreach i $currents {
            foreach type {nfet pfet} {
                lassign [dict get $sizes $type] w l
                set point [sizing::n_point $type $w $l $i $temp tt [file join $folder n[incr k]]]
                lappend rows [sizing::n_check $point]
            }
        }
    }
    return $rows
}

proc sizing::n_table_text {rows generator} {
    set text "# Generated by $generator from ngspice operating points, not by hand\n"
    append text "# n of the 5 V devices, bulk on source, drain at 1.0 V, corner tt\n"
    append text [format "%-5s %6s %6s %6s %9s %8s %11s %7s %8s %7s\n" \
                     "#type" "w_um" "l_um" "temp_C" "i_nA" "vgs_V" "gm_S" "n_gm" "n_slope" "diff_%"]
    foreach r $rows {
        append text [format "%-5s %6s %6s %6s %9.3f %8.4f %11.4e %7.3f %8.3f %+7.2f\n" \
                         [dict get $r type] [dict get $r w] [dict get $r l] [dict get $r temp] \
                         [expr {[dict get $r i] * 1e9}] [dict get $r vgs] [dict get $r gm] \
                         [dict get $r n_gm] [dict get $r n_slope] [expr {100 * [dict get $r diff]}]]
    }
    return $text
}

# ---- Unit mismatch ---------------------------------------------------------------------

# Deck of units that share gate and drain voltages under mismatch, one
# @m[id] print per unit. The decks mm_nfet.sp and mm_pfet.sp of sizing/
# are this text, committed beside the proc; a test keeps them equal.
proc sizing::mm_deck {type units} {
    set model sky130_fd_pr__${type}_g5v0d10v5
    set text "* Generated by sizing/nextract.tcl (sizing::mm_deck $type $units), not by hand\n"
    append text "* $units units of $model under mismatch, sharing one gate and one drain\n"
    append text "* voltage. run.sp holds the models with mismatch on, .temp and the\n"
    append text "* parameters w, l, vgs and vds (source to gate and drain magnitudes).\n"
    append text ".include \"run.sp\"\n\n"
    if {$type eq "nfet"} {
        append text "Vg    g 0  {vgs}\nVd    d 0  {vds}\n\n"
        set pins "d g 0 0"
    } else {
        append text "Vtop  top 0  3.3\nVg    top g  {vgs}\nVd    top d  {vds}\n\n"
        set pins "d g top top"
    }
    set names {}
    for {set k 1} {$k <= $units} {incr k} {
        set name [format X%02d $k]
        append text [format "%-4s %s  %s  w={w} l={l}\n" $name $pins $model]
        lappend names "@m.[string tolower $name].m$model\[id\]"
    }
    append text "\n.control\nop\n"
    for {set k 0} {$k < $units} {incr k 5} {
        append text "print [join [lrange $names $k [expr {$k + 4}]] { }]\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Relative standard deviation of the unit current over the seeds, each
# seed one ngspice run of every unit in the committed deck.
proc sizing::mm_sigma {type w l vgs seeds folder {units 40}} {
    variable vds
    set model sky130_fd_pr__${type}_g5v0d10v5
    set run [sizing::models tt typical 1]
    append run ".temp 27\n.param w=$w l=$l vgs=$vgs vds=$vds\n"
    set currents {}
    foreach seed $seeds {
        set out [sizing::ngspice mm_$type.sp [file join $folder s$seed] "$run.option seed=$seed\n"]
        for {set k 1} {$k <= $units} {incr k} {
            lappend currents [expr {abs([sizing::printed $out [format "@m.x%02d.m$model\[id\]" $k]])}]
        }
    }
    set count [llength $currents]
    set mean  [expr {[tcl::mathop::+ {*}$currents] / $count}]
    set sum2  0.0
    foreach i $currents { set sum2 [expr {$sum2 + ($i - $mean) ** 2}] }
    return [dict create sigma [expr {sqrt($sum2 / ($count - 1)) / $mean}] mean $mean samples $count]
}

# ---- MIM unit ----------------------------------------------------------------------------

# Capacitance (F) of one MIM unit of w by l um at a capacitor corner,
# from the kit's model with its area and edge terms.
proc sizing::cap_unit {w l cap folder} {
    foreach name {w l} { sizing::positive cap_unit $name [set $name] }
    set run [sizing::models tt $cap]
    append run ".param w=$w l=$l\n"
    return [sizing::printed [sizing::ngspice cap_unit.sp $folder $run] cap]
}
