# ----------------------------------------------------------------------
# size.tcl  Sizing of gmc_lpf4 from extracted n and unit mismatch
# ----------------------------------------------------------------------
# Run as `tclsh sizing/size.tcl OUTDIR EXTRACTED WIRING` from the project
# root, EXTRACTED being sign-off's extraction of the filter and WIRING
# its nodes' wiring as scripts/model_table.py writes it: writes
# OUTDIR/n_table.txt and OUTDIR/gmc_lpf4.dict and prints the sizing.
# Sourced, it only defines the procs.

source [file join [file dirname [file normalize [info script]]] nextract.tcl]

# the filter's parts are the library's, derived from the filter's dict
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require wimlayoutkit

# ---- Design inputs ---------------------------------------------------------------

namespace eval sizing {
    variable design {
        f_target          147
        temp              27
        ibias             10e-9
        stages            4
        load              1e-12
        c_start           15e-12
        stage_nfet        {4 4}
        stage_pfet        {4 4}
        cap_units         16
        cap_side          21.5
        ratio_max         6
        unit_mult         4
        feed_scale        4
        mirror_w          4
        mirror_l          8
        mirror_cas_l      1.5
        pmos_mirror_l     16
        pmos_mirror_cas_l 0.5
        sigma_max         0.025
        margin            0.08
        mm_seeds          {1 2 3}
        n_currents        {15e-9 30e-9 60e-9 120e-9}
        n_scales          {0.5 4}
        n_temps           {0 27 70}
    }

    # The feed of the PMOS mirror carries feed_scale stage currents, so
    # that its diode charges the feed net's capacitance fast enough for
    # the PMOS mirror's gate to follow VDDA ripple at 1 kHz.
    #
    # The NMOS unit (4 um by 8 um, cascode L / 5.33) is the shape that the
    # sizing chose when both mirrors shared one unit: the smallest whose
    # sigma of f-3dB met sigma_max. A stronger cascode leaves the mirror
    # device too little drain voltage at ss, 0 C (the compliance bench:
    # 1.3 % at L / 4), a weaker one lowers the output resistance (the
    # ratio bench: 2.2 % at fs, 0 C with L / 8). The PMOS unit is twice as
    # long with a cascode of L / 32, so its mirror device sits deeper in
    # saturation and its output conducts less of VDDA's ripple.

    # Corner edges of f-3dB: MOSFET corner, temperature, capacitor corner
    # and VDDA of the locked corner.
    variable edge_corners {
        slow {ss 70 high 3.0}
        fast {ff 0  low  3.6}
    }

    # Nodes of the extracted filter that carry the stage capacitors, in
    # stage order.
    variable x_nodes {x1 x2 x3 OUT}
}

# ---- Specification ----------------------------------------------------------------

# min and max of a row of the locked limits file, read as written there.
proc sizing::spec_limits {path row} {
    set out {}
    foreach key {min max} {
        dict set out $key [sizing::spec_bound $path $row $key]
    }
    return $out
}

# One bound of a row of a locked limits file.
proc sizing::spec_bound {path row key} {
    if {![file exists $path]} { error "sizing::spec_bound: no limits file $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set found {}
    foreach block [regexp -all -inline -indices {\[\[spec\]\]} $text] {
        set rest [string range $text [lindex $block 1] end]
        set end  [string first {[[} $rest 1]
        set body [expr {$end < 0 ? $rest : [string range $rest 0 [expr {$end - 1}]]}]
        if {[regexp -line "^name\\s*=\\s*\"$row\"\\s*$" $body]} { lappend found $body }
    }
    if {[llength $found] != 1} { error "sizing::spec_bound: row '$row' found [llength $found] times in $path" }
    if {![regexp -line "^$key\\s*=\\s*(\\S+)\\s*$" [lindex $found 0] -> value]} {
        error "sizing::spec_bound: row '$row' has no $key"
    }
    return [sizing::number spec_bound $key $value]
}

# ---- Cascade -----------------------------------------------------------------------

# f-3dB of real poles (Hz) in cascade, by bisection on |H|^2 = 1/2.
proc sizing::f3db {poles} {
    foreach p $poles { sizing::positive f3db pole $p }
    set lo 0.0
    set hi [tcl::mathfunc::min {*}$poles]
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {($lo + $hi) / 2}]
        set g 1.0
        foreach p $poles { set g [expr {$g / (1 + ($f / $p) ** 2)}] }
        if {$g > 0.5} { set lo $f } else { set hi $f }
    }
    return [expr {($lo + $hi) / 2}]
}

# Poles of the filter: each stage at I / (2 pi phi_t (nN + nP) C), with
# the node's wiring (one value a stage, or none) added to its capacitor
# and the load to the last.
proc sizing::filter_poles {i nsum c temp stages load {wiring {}}} {
    set poles {}
    for {set k 1} {$k <= $stages} {incr k} {
        set ck [expr {$c + ($wiring eq {} ? 0.0 : [lindex $wiring $k-1])}]
        if {$k == $stages} { set ck [expr {$ck + $load}] }
        lappend poles [sizing::pole_weak $i [expr {$nsum / 2.0}] [expr {$nsum / 2.0}] $ck $temp]
    }
    return $poles
}

# C per stage, beside the nodes' wiring, that puts the filter's f-3dB at
# f, by bisection.
proc sizing::c_for {f i nsum temp stages load {wiring {}}} {
    set lo 1e-15
    set hi 1e-9
    for {set k 0} {$k < 200} {incr k} {
        set c [expr {sqrt($lo * $hi)}]
        if {[sizing::f3db [sizing::filter_poles $i $nsum $c $temp $stages $load $wiring]] > $f} {
            set lo $c
        } else {
            set hi $c
        }
    }
    return [expr {sqrt($lo * $hi)}]
}

# d ln f-3dB / d ln p for each pole, by a small step.
proc sizing::pole_weights {poles} {
    set f0 [sizing::f3db $poles]
    set weights {}
    foreach p $poles k [lsearch -all $poles *] {
        set moved [lreplace $poles $k $k [expr {$p * 1.001}]]
        lappend weights [expr {log([sizing::f3db $moved] / $f0) / log(1.001)}]
    }
    return $weights
}

# ---- Mirror ratio -------------------------------------------------------------------

# Whole-unit ratio out/in nearest to the wanted one, in lowest terms,
# with no more than most units on either side.
proc sizing::ratio_for {wanted most} {
    sizing::positive ratio_for wanted $wanted
    set best {}
    for {set in 1} {$in <= $most} {incr in} {
        for {set out 1} {$out <= $most} {incr out} {
            set err [expr {abs(double($out) / $in - $wanted)}]
            if {$best eq {} || $err < [lindex $best 2] - 1e-12} { set best [list $out $in $err] }
        }
    }
    return [lrange $best 0 1]
}

# sigma of ln f-3dB from the branch currents of both mirrors. The NMOS
# mirror has in units on IBIAS, out units for each fall stage and feed
# units for the feed of the PMOS mirror, whose input has feed units and
# each rise output out units. Stages are rise, fall, rise, fall.
proc sizing::f3db_sigma {weights sigma_n sigma_p in out feed} {
    foreach name {in out feed} { sizing::positive f3db_sigma $name [set $name] }
    lassign $weights w1 w2 w3 w4
    set s_nin  [expr {$sigma_n / sqrt($in)}]
    set s_n    [expr {$sigma_n / sqrt($out)}]
    set s_nfd  [expr {$sigma_n / sqrt($feed)}]
    set s_pin  [expr {$sigma_p / sqrt($feed)}]
    set s_p    [expr {$sigma_p / sqrt($out)}]
    # each error source with the weight it carries into ln f-3dB
    set sources [list \
        [list $s_nin [expr {-($w1 + $w2 + $w3 + $w4)}]] \
        [list $s_n   $w2] \
        [list $s_n   $w4] \
        [list $s_nfd [expr {$w1 + $w3}]] \
        [list $s_pin [expr {-($w1 + $w3)}]] \
        [list $s_p   $w1] \
        [list $s_p   $w3]]
    set var 0.0
    foreach s $sources {
        lassign $s sigma weight
        set var [expr {$var + ($sigma * $weight) ** 2}]
    }
    return [expr {sqrt($var)}]
}

# sigma of each mirror output current from the unit sigmas: a fall
# output (NMOS), and a rise output (NMOS feed, then PMOS).
proc sizing::output_sigmas {sigma_n sigma_p in out feed} {
    foreach name {in out feed} { sizing::positive output_sigmas $name [set $name] }
    set fall [expr {$sigma_n * sqrt(1.0 / $out + 1.0 / $in)}]
    set rise [expr {sqrt($sigma_n ** 2 * (1.0 / $feed + 1.0 / $in) + $sigma_p ** 2 * (1.0 / $feed + 1.0 / $out))}]
    return [list $fall $rise]
}

# ---- Sizing ---------------------------------------------------------------------------

# n sum of both stage devices at one current, corner and temperature.
proc sizing::nsum {i corner temp folder} {
    variable design
    set sum 0.0
    foreach type {nfet pfet} {
        lassign [dict get $design stage_$type] w l
        set p [sizing::n_check [sizing::n_point $type $w $l $i $temp $corner [file join $folder $type]]]
        set sum [expr {$sum + [dict get $p n_gm]}]
    }
    return $sum
}

# MIM unit side (um, square, on a 0.01 um step) whose capacitance at tt
# is c, found by scaling the side with the square root of the error.
proc sizing::cap_side_for {c side folder} {
    for {set k 0} {$k < 4} {incr k} {
        set cu   [sizing::cap_unit $side $side typical [file join $folder side$k]]
        set next [format %.2f [expr {$side * sqrt($c / $cu)}]]
        if {$next == $side} { break }
        set side $next
    }
    return [list $side [sizing::cap_unit $side $side typical [file join $folder side_final]]]
}

# f-3dB at each corner edge for a stage current and unit, with the n
# sum, the capacitor ratio to tt and the f-3dB ratio to tt.
proc sizing::edges {i_stage units side f_tt cu wiring folder} {
    variable design
    variable edge_corners
    dict with design {}
    set out {}
    foreach {edge spec} $edge_corners {
        lassign $spec corner t cap
        set cu_edge [sizing::cap_unit $side $side $cap [file join $folder cap_$cap]]
        set ns_edge [sizing::nsum $i_stage $corner $t [file join $folder $edge]]
        set f_edge  [sizing::f3db [sizing::filter_poles $i_stage $ns_edge \
                         [expr {$units * $cu_edge}] $t $stages $load $wiring]]
        dict set out $edge [dict create corner $corner temp $t cap $cap f $f_edge \
                                c_ratio [expr {$cu_edge / $cu}] nsum $ns_edge \
                                f_ratio [expr {$f_edge / $f_tt}]]
    }
    return $out
}

# Margins of f-3dB at the slow and fast edges to the row's limits.
proc sizing::margins {f_slow f_fast limits} {
    list [expr {$f_slow / [dict get $limits min] - 1}] [expr {1 - $f_fast / [dict get $limits max]}]
}

# Edges (slow, fast) whose margin is below the least allowed.
proc sizing::short_edges {margins least} {
    set short {}
    foreach edge {slow fast} m $margins {
        if {$m < $least} { lappend short $edge }
    }
    return $short
}

# Typical f-3dB that gives both edges the same margin, from the edge
# ratios r_slow = f_tt / f_slow and r_fast = f_fast / f_tt.
proc sizing::equal_margin_centre {r_slow r_fast limits} {
    set lo [expr {[dict get $limits min] * $r_slow}]
    set hi [expr {[dict get $limits max] / $r_fast}]
    set m  [expr {($hi - $lo) / ($hi + $lo)}]
    return [list [expr {$lo * (1 + $m)}] $m]
}

proc sizing::run {outdir netlist wiring_path} {
    variable design
    variable x_nodes
    dict with design {}
    set work [file join $outdir work]
    file delete -force $work
    set limits [sizing::spec_limits signoff/gmc_lpf4.limits.toml f3db]
    set r [dict create limits $limits]

    # wiring of each stage node in the extracted filter
    set extracted [sizing::read_netlist $netlist]
    set wiring    [sizing::read_wiring $wiring_path $x_nodes]
    dict set r wiring $wiring

    # stage current for the starting capacitor, n taken at that current
    set i 3.5e-9
    for {set k 0} {$k < 4} {incr k} {
        set ns [sizing::nsum $i tt $temp [file join $work iter$k]]
        set p  [sizing::f3db [sizing::filter_poles 1.0 $ns $c_start $temp $stages $load]]
        set i  [expr {$f_target / $p}]
    }
    dict set r i_wanted $i

    # whole-unit ratio from IBIAS and the n sum at the stage current
    lassign [sizing::ratio_for [expr {$i / $ibias}] $ratio_max] out in
    set i_stage [expr {$ibias * $out / $in}]
    set ns      [sizing::nsum $i_stage tt $temp [file join $work stage]]
    dict set r ratio   [list $out $in]
    dict set r i_stage $i_stage
    dict set r nsum    $ns

    # capacitor for the target beside the wiring, then f-3dB at tt and
    # at both edges; the centre of equal margins is reported beside it
    set c_want [sizing::c_for $f_target $i_stage $ns $temp $stages $load $wiring]
    lassign [sizing::cap_side_for [expr {$c_want / $cap_units}] $cap_side [file join $work cap]] side cu
    set c_stage [expr {$cap_units * $cu}]
    set poles   [sizing::filter_poles $i_stage $ns $c_stage $temp $stages $load $wiring]
    set f_tt    [sizing::f3db $poles]
    set e       [sizing::edges $i_stage $cap_units $side $f_tt $cu $wiring [file join $work edges]]
    set f_s     [dict get $e slow f]
    set f_f     [dict get $e fast f]
    dict set r f_target $f_target
    dict set r centre   [lindex [sizing::equal_margin_centre [expr {$f_tt / $f_s}] [expr {$f_f / $f_tt}] $limits] 0]
    dict set r side     $side
    dict set r c_unit   $cu
    dict set r c_want   $c_want
    dict set r c_stage  $c_stage
    dict set r f_tt     $f_tt
    dict set r pole_tt  [lindex $poles 0]
    dict set r edges    $e
    dict set r margins  [sizing::margins $f_s $f_f $limits]

    # mirror units: each mirror's unit spread at the unit current, and
    # sigma of f-3dB from both
    set weights [sizing::pole_weights $poles]
    set m_in   [expr {$in * $unit_mult}]
    set m_out  [expr {$out * $unit_mult}]
    set m_feed [expr {$m_out * $feed_scale}]
    set i_unit [expr {$ibias / $m_in}]
    set sig    {}
    foreach {type l} [list nfet $mirror_l pfet $pmos_mirror_l] {
        set folder [file join $work mm_${type}_${mirror_w}_$l]
        set vgs [dict get [sizing::n_point $type $mirror_w $l $i_unit $temp tt [file join $folder op]] vgs]
        lappend sig [dict get [sizing::mm_sigma $type $mirror_w $l $vgs $mm_seeds $folder] sigma]
    }
    lassign $sig sn sp
    set sf [sizing::f3db_sigma $weights $sn $sp $m_in $m_out $m_feed]
    if {$sf > $sigma_max} {
        error "sizing::run: the mirror units give sigma of f-3dB [format %.4f $sf], above $sigma_max"
    }
    set sig_out [sizing::output_sigmas $sn $sp $m_in $m_out $m_feed]
    dict set r sigma_out    $sig_out
    dict set r sigma_budget [lmap x $sig_out { expr {$x * $sigma_max / $sf} }]
    dict set r weights      $weights
    dict set r mirror       [list $sn $sp $sf]
    dict set r mirror_units [list $m_in $m_out $m_out $m_feed]
    dict set r pmos_units   [list $m_feed $m_out $m_out]
    dict set r i_unit       $i_unit

    # the n table at tt, with the stage current and the stage currents
    # of the model's bias points among its currents
    set sizes  [dict create nfet $stage_nfet pfet $stage_pfet]
    set scaled [lmap k [list 1 {*}$n_scales] { expr {$k * $i_stage} }]
    set rows   [sizing::n_table $sizes $n_temps [lsort -real [list {*}$n_currents {*}$scaled]] \
                   [file join $work table]]
    dict set r rows $rows

    # recentred on the extracted filter, the unit side replacing its own
    set moves [sizing::recentre $extracted $side $cap_units $wiring $limits [file join $work recentre]]
    dict set r recentre $moves
    dict set r final    [lindex $moves end]
    return $r
}

# ---- Recentring on the extraction ----------------------------------------------------

proc sizing::read_netlist {path} {
    if {![file exists $path]} { error "sizing::read_netlist: no extracted netlist $path; `make $path` writes it" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Wiring capacitance (F) of each node, in the order of the nodes, from
# the file that scripts/model_table.py writes of the extracted filter.
proc sizing::read_wiring {path nodes} {
    if {![file exists $path]} { error "sizing::read_wiring: no wiring file $path; `make $path` writes it" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set found [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq {} || [string match #* $line]} { continue }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "sizing::read_wiring: $path: unparsed line '$line'"
        }
        dict set found [lindex $line 0] [lindex $line 1]
    }
    foreach node $nodes {
        if {![dict exists $found $node]} { error "sizing::read_wiring: $path: no wiring of $node" }
    }
    return [lmap node $nodes { dict get $found $node }]
}

# The extracted filter with every MIM unit drawn at a new side.
proc sizing::resized {text side} {
    set out {}
    set count 0
    foreach line [split $text \n] {
        if {[string match *sky130_fd_pr__cap_mim_m3_1* $line]} {
            if {![regsub {\ml=\S+} $line "l=$side" line] || ![regsub {\mw=\S+} $line "w=$side" line]} {
                error "sizing::resized: a MIM unit without w and l: '$line'"
            }
            incr count
        }
        lappend out $line
    }
    if {$count == 0} { error "sizing::resized: the netlist holds no MIM unit" }
    return [join $out \n]
}

# f-3dB of the extracted filter at a corner, its units at a new side, as
# the ac bench measures it.
proc sizing::extracted_f3db {text side corner temp vdd cap folder} {
    variable design
    set run [sizing::models $corner $cap]
    append run ".temp $temp\n.param vdd=$vdd ibias=[dict get $design ibias] vcm=0.9 cload=[dict get $design load]\n"
    append run [sizing::resized $text $side] \n
    return [sizing::printed [sizing::ngspice filter_ac.sp $folder $run] f3db_hz]
}

# Typical f-3dB and both edges of the extracted filter at each side, the
# side moved each time towards the centre of equal margins, on a 5 nm
# step, until it stays.
proc sizing::recentre {text side units wiring limits folder} {
    variable edge_corners
    set wire  [expr {[tcl::mathop::+ {*}$wiring] / [llength $wiring]}]
    set moves {}
    for {set k 0} {$k < 6} {incr k} {
        set f [dict create tt [sizing::extracted_f3db $text $side tt 27 3.3 typical [file join $folder s$k tt]]]
        foreach {edge spec} $edge_corners {
            lassign $spec corner t cap vdd
            dict set f $edge [sizing::extracted_f3db $text $side $corner $t $vdd $cap [file join $folder s$k $edge]]
        }
        lassign [sizing::equal_margin_centre [expr {[dict get $f tt] / [dict get $f slow]}] \
                     [expr {[dict get $f fast] / [dict get $f tt]}] $limits] centre
        set cu [sizing::cap_unit $side $side typical [file join $folder s$k unit]]
        lappend moves [dict create side $side c_unit $cu centre $centre {*}$f \
                           margins [sizing::margins [dict get $f slow] [dict get $f fast] $limits]]

        # the node's whole capacitance scales as the inverse of f-3dB
        set c_new [expr {(($units * $cu + $wire) * [dict get $f tt] / $centre - $wire) / $units}]
        set next  [expr {round(200 * $side * sqrt($c_new / $cu)) / 200.0}]
        if {$next == $side} { return $moves }
        set side $next
    }
    error "sizing::recentre: the side did not settle in $k steps: [lmap m $moves { dict get $m side }]"
}

# ---- Schematic cross-check ---------------------------------------------------------

# A rise and a fall stage in cascade at current i and C per stage, tt,
# 27 C. Returns each stage's simulated pole and that of equation (1)
# from the simulated gm, and their ratio.
proc sizing::stage_xcheck {i c folder} {
    variable design
    foreach name {i c} { sizing::positive stage_xcheck $name [set $name] }
    lassign [dict get $design stage_nfet] wn lnn
    lassign [dict get $design stage_pfet] wp lp
    set run [sizing::models tt]
    append run ".temp 27\n.param w_n=$wn l_n=$lnn w_p=$wp l_p=$lp istage=$i cstage=$c vdd=3.3 vcm=0.9\n"
    set out [sizing::ngspice stage_pair.sp $folder $run]
    set result {}
    foreach {stage n p} {rise 1 1 fall 2 2} {
        set gmn [sizing::printed $out "@m.xn$n.msky130_fd_pr__nfet_g5v0d10v5\[gm\]"]
        set gmp [sizing::printed $out "@m.xp$p.msky130_fd_pr__pfet_g5v0d10v5\[gm\]"]
        set sim [sizing::printed $out f_$stage]
        set eq1 [sizing::pole_gm $gmn $gmp $c]
        dict set result $stage [dict create sim $sim eq1 $eq1 ratio [expr {$sim / $eq1}]]
    }
    return $result
}

# Stages whose simulated pole lies more than the limit from equation (1).
proc sizing::xcheck_misses {x limit} {
    set out {}
    foreach stage {rise fall} {
        if {abs([dict get $x $stage ratio] - 1) > $limit} { lappend out $stage }
    }
    return $out
}

# ---- Output ------------------------------------------------------------------------------

# Text of a generated parameter dict: the generator line, a line about
# it, then one aligned key and value per line, lists in braces.
proc sizing::dict_file {source about pairs width {generator sizing/size.tcl}} {
    set text "# Generated by $generator from $source, not by hand\n# $about\n"
    foreach {key value} $pairs {
        if {[llength $value] > 1} { set value "{$value}" }
        append text [format "%-${width}s %s\n" $key $value]
    }
    return $text
}

# Keys and values of the filter's dict, in the order written.
proc sizing::filter_pairs {r} {
    variable design
    dict with design {}
    lassign [dict get $r sigma_budget] s_fall s_rise
    return [list \
        primitive         filter \
        cell              gmc_lpf4 \
        kit               sky130A \
        f3db_target       [format %.1f [dict get $r final centre]] \
        ibias             [format %g $ibias] \
        stage_current     [format %.4g [dict get $r i_stage]] \
        ratio             [dict get $r ratio] \
        nmos_units        [dict get $r mirror_units] \
        pmos_units        [dict get $r pmos_units] \
        mirror_w          $mirror_w \
        mirror_l          $mirror_l \
        mirror_cas_l      $mirror_cas_l \
        pmos_mirror_l     $pmos_mirror_l \
        pmos_mirror_cas_l $pmos_mirror_cas_l \
        stage_nfet_w      [lindex $stage_nfet 0] \
        stage_nfet_l      [lindex $stage_nfet 1] \
        stage_pfet_w      [lindex $stage_pfet 0] \
        stage_pfet_l      [lindex $stage_pfet 1] \
        cap_unit_w        [dict get $r final side] \
        cap_unit_l        [dict get $r final side] \
        cap_units         $cap_units \
        load              [format %g $load] \
        sigma_fall        [format %.4f $s_fall] \
        sigma_rise        [format %.4f $s_rise]]
}

proc sizing::dict_text {r} {
    return [sizing::dict_file "its design inputs and ngspice runs" \
        "gmc_lpf4: sizes and bias of the fourth-order 2gm-C filter" [sizing::filter_pairs $r] 18]
}

# Text of each part's dict, by cell, as wlk::filter_parts derives it.
proc sizing::part_texts {r} {
    set about {
        caparray_filter   "MIM array of the filter: one group of units for each stage capacitor"
        mirror_n_filter   "NMOS mirror of the filter: IBIAS in, two fall stages and the PMOS feed out"
        mirror_p_filter   "PMOS mirror of the filter: the NMOS feed in, two rise stages out"
        stage_rise_filter "rise stage of the filter at the sizing's device sizes"
        stage_fall_filter "fall stage of the filter at the sizing's device sizes"
    }
    set out {}
    dict for {cell part} [wlk::filter_parts [dict remove [sizing::filter_pairs $r] primitive]] {
        dict set out $cell [sizing::dict_file "the filter's sizing" [dict get $about $cell] $part 10]
    }
    return $out
}

proc sizing::report {r} {
    variable design
    set out {}
    set pct {x { format %.1f [expr {100 * $x}] }}
    lappend out [format "stage current wanted   %.4g A" [dict get $r i_wanted]]
    lappend out [format "ratio out/in           %s (stage current %.4g A)" [dict get $r ratio] [dict get $r i_stage]]
    lappend out [format "nN + nP at tt, 27 C    %.3f" [dict get $r nsum]]
    lappend out [format "node wiring            %s fF" [lmap w [dict get $r wiring] { format %.1f [expr {$w * 1e15}] }]]
    lappend out [format "target                 %g Hz (equal margins at %.1f Hz)" \
                     [dict get $r f_target] [dict get $r centre]]
    lappend out [format "MIM unit               %.2f um square, %.4g F at tt" [dict get $r side] [dict get $r c_unit]]
    lappend out [format "C per stage            %.4g F wanted, %d units = %.4g F" \
                     [dict get $r c_want] [dict get $design cap_units] [dict get $r c_stage]]
    lappend out [format "stage pole, f-3dB tt   %.1f Hz, %.1f Hz" [dict get $r pole_tt] [dict get $r f_tt]]
    foreach edge {slow fast} {
        set e [dict get $r edges $edge]
        lappend out [format "edge %-4s %s %2d C %-4s  f-3dB %.1f Hz (C x %.4f, nN + nP %.3f)" \
                         $edge [dict get $e corner] [dict get $e temp] [dict get $e cap] \
                         [dict get $e f] [dict get $e c_ratio] [dict get $e nsum]]
    }
    lassign [dict get $r margins] ms mf
    lappend out [format "margins                %s %% above %g Hz, %s %% below %g Hz" \
                     [apply $pct $ms] [dict get $r limits min] [apply $pct $mf] [dict get $r limits max]]
    lappend out [format "pole weights           %s" [lmap w [dict get $r weights] { format %.3f $w }]]
    lassign [dict get $r mirror] sn sp sf
    lappend out [format "mirror units           nfet %g/%g sigma %.2f %%, pfet %g/%g sigma %.2f %%, f-3dB %.2f %%" \
                     [dict get $design mirror_w] [dict get $design mirror_l] [expr {100 * $sn}] \
                     [dict get $design mirror_w] [dict get $design pmos_mirror_l] [expr {100 * $sp}] [expr {100 * $sf}]]
    lappend out [format "mirror ratios          %s and %s" [dict get $r mirror_units] [dict get $r pmos_units]]
    foreach m [dict get $r recentre] {
        lassign [dict get $m margins] ms mf
        lappend out [format "extracted, side %-6g f-3dB %.2f Hz, slow %.2f Hz, fast %.2f Hz, margins %.2f %% and %.2f %%, centre %.2f Hz" \
                         [dict get $m side] [dict get $m tt] [dict get $m slow] [dict get $m fast] \
                         [expr {100 * $ms}] [expr {100 * $mf}] [dict get $m centre]]
    }
    lappend out [format "recentred              MIM unit %g um square, f-3dB %.2f Hz at tt" \
                     [dict get $r final side] [dict get $r final tt]]
    lassign [dict get $r sigma_out] fall rise
    lassign [dict get $r sigma_budget] bfall brise
    lappend out [format "output sigma           fall %.2f %%, rise %.2f %% (budget at %g %% f-3dB: %.2f %%, %.2f %%)" \
                     [expr {100 * $fall}] [expr {100 * $rise}] [expr {100 * [dict get $design sigma_max]}] \
                     [expr {100 * $bfall}] [expr {100 * $brise}]]
    return [join $out \n]
}

proc sizing::write_file {path text} {
    set tmp $path.tmp
    set fh [open $tmp w]
    puts -nonewline $fh $text
    close $fh
    file rename -force $tmp $path
}

# ---- Main --------------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh sizing/size.tcl OUTDIR EXTRACTED_FILTER.spice NODE_WIRING.txt"
        exit 2
    }
    set outdir [file normalize [lindex $::argv 0]]
    file mkdir $outdir
    set t0 [clock milliseconds]
    if {[catch {sizing::run $outdir {*}[lrange $::argv 1 2]} r]} {
        puts stderr "size.tcl: $r"
        exit 1
    }
    puts [sizing::report $r]
    set fail [sizing::short_edges [dict get $r margins] [dict get $sizing::design margin]]
    if {$fail ne {}} {
        puts stderr "size.tcl: the $fail corner edge keeps less than [expr {100 * [dict get $sizing::design margin]}] % margin; nothing written"
        exit 1
    }
    sizing::write_file [file join $outdir gmc_lpf4.dict] [sizing::dict_text $r]
    dict for {cell text} [sizing::part_texts $r] {
        sizing::write_file [file join $outdir $cell.dict] $text
    }
    sizing::write_file [file join $outdir n_table.txt] \
        [sizing::n_table_text [dict get $r rows] "sizing/size.tcl (sizing/nextract.tcl)"]
    puts "wrote the dicts of gmc_lpf4, its mirrors, array and stages, and n_table.txt, to $outdir in [expr {([clock milliseconds] - $t0) / 1000}] s"
}
