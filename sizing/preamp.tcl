# ----------------------------------------------------------------------
# preamp.tcl  Sizing of ecg_preamp from kit operating points
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] size.tcl]

# ---- Design inputs ---------------------------------------------------------------

namespace eval sizing {
    variable preamp {
        temp          27
        hot           70
        budget_use    0.9
        second_ratios {2 3 4 5}
        in_l          4
        in_finger     12.5
        in_nf         {4 8 12 16}
        load_l        20
        load_finger   8
        load_nf       {2 4 8}
        m6_l          2
        m6_nf         2
        mirror        {4 8 1.5}
        mirror_in     2
        cap_units     16
        cap_grid      {4 4}
        cap_side      20
        ugf_margin    2.0
        pm_target     65
        noise_use     0.8
        offset_sigmas 3
        mm_seeds      {1 2 3 4 5 6 7 8 9 10}
    }
}

# ---- Specification ----------------------------------------------------------------

# A corner parameter of the locked tt corner, such as ibias or cload.
proc sizing::corner_param {path name} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    if {![regexp {name\s*=\s*"tt".*?params\s*=\s*\{([^\}]*)\}} $text -> params] ||
        ![regexp "\\m$name\\s*=\\s*(\[-+0-9.eE\]+)" $params -> value]} {
        error "sizing::corner_param: no $name in the tt corner of $path"
    }
    return [sizing::number corner_param $name $value]
}

# ---- Devices ------------------------------------------------------------------------

# Operating point and gate-referred noise (V rms, 0.05 Hz to 150 Hz) of
# one device carrying i at the drain voltage of the n decks, tt.
proc sizing::device {type w l i temp folder} {
    variable vds
    if {$type ni {nfet pfet}} { error "sizing::device: no device type '$type'" }
    foreach name {w l i} { sizing::positive device $name [set $name] }
    set run [sizing::models tt]
    append run ".temp $temp\n.param w=$w l=$l i0=$i vds=$vds\n"
    set out [sizing::ngspice dev_$type.sp $folder $run]
    set m "@m.x1.msky130_fd_pr__${type}_g5v0d10v5"
    set d [dict create type $type w $w l $l i $i temp $temp vgs [sizing::printed $out vgs] \
               noise [sizing::printed $out gate_noise]]
    foreach key {id gm gds cgg cdd} {
        dict set d $key [expr {abs([sizing::printed $out $m\[$key\]])}]
    }
    sizing::positive device gm [dict get $d gm]
    return $d
}

# Input-referred noise (V rms) of the pair and its mirror load.
proc sizing::pair_noise {input load} {
    set ratio [expr {[dict get $load gm] / [dict get $input gm]}]
    return [expr {sqrt(2 * [dict get $input noise] ** 2 + 2 * ($ratio * [dict get $load noise]) ** 2)}]
}

# Input-referred thermal density (V/sqrt(Hz)) of the pair and its load,
# 2 kT n / gm for each device in weak inversion.
proc sizing::pair_floor {input load temp} {
    set kt [expr {1.380649e-23 * ($temp + 273.15)}]
    set phi [sizing::phi_t $temp]
    set ratio [expr {[dict get $load gm] / [dict get $input gm]}]
    set out 0.0
    foreach d [list $input $load] weight [list 1.0 [expr {$ratio ** 2}]] {
        set n [expr {[dict get $d id] / ([dict get $d gm] * $phi)}]
        set out [expr {$out + 2 * $weight * 2 * $kt * $n / [dict get $d gm]}]
    }
    return [expr {sqrt($out)}]
}

# Threshold spread (V) of one device, from its current spread under
# the kit's mismatch at its own gate voltage.
proc sizing::vt_sigma {d seeds folder} {
    set mm [sizing::mm_sigma [dict get $d type] [dict get $d w] [dict get $d l] [dict get $d vgs] $seeds $folder]
    return [expr {[dict get $mm sigma] * [dict get $d id] / [dict get $d gm]}]
}

# Input offset sigma (V) of the pair and its load: each side's spread
# counts twice, the load's through gm3 / gm1.
proc sizing::pair_offset {input load s_in s_load} {
    set ratio [expr {[dict get $load gm] / [dict get $input gm]}]
    return [expr {sqrt(2 * $s_in ** 2 + 2 * ($ratio * $s_load) ** 2)}]
}

# ---- Stability ------------------------------------------------------------------------

# Poles and zeros (Hz) and phase margin (deg) of the two-stage amplifier
# at unity-gain frequency fu: the second pole of pole splitting with C1
# on N1 and CL on OUT, the right-half-plane zero gm6 / CC, and the
# mirror's pole gm3 / (its gate and drain capacitance) with its zero at
# twice that.
proc sizing::phase_margin {fu gm6 cc c1 cl gm3 cm} {
    set two_pi [expr {2 * acos(-1)}]
    set p2 [expr {$gm6 * $cc / ($two_pi * ($c1 * $cl + $cc * ($c1 + $cl)))}]
    set z  [expr {$gm6 / ($two_pi * $cc)}]
    set pm [expr {$gm3 / ($two_pi * $cm)}]
    set deg [expr {180 / acos(-1)}]
    set margin [expr {90 - $deg * (atan($fu / $p2) + atan($fu / $z) + atan($fu / $pm) - atan($fu / (2 * $pm)))}]
    return [dict create p2 $p2 z $z p_mirror $pm z_mirror [expr {2 * $pm}] pm $margin]
}

# Width (um) at which an nfet of length l carries i at the gate voltage
# vgs, by bisection in ln W.
proc sizing::width_for {vgs l i temp folder} {
    set lo 0.5
    set hi 400.0
    for {set k 0} {$k < 24} {incr k} {
        set w [format %.3f [expr {sqrt($lo * $hi)}]]
        set d [sizing::device nfet $w $l $i $temp [file join $folder w$k]]
        if {[dict get $d vgs] > $vgs} { set lo $w } else { set hi $w }
    }
    return [expr {sqrt($lo * $hi)}]
}

# ---- Sizing -----------------------------------------------------------------------------

proc sizing::preamp_run {outdir} {
    variable preamp
    dict with preamp {}
    set work [file join $outdir preamp_work]
    file delete -force $work
    set limits signoff/ecg_preamp.limits.toml
    set r [dict create]

    # rows and corner parameters of the locked specification
    set ibias    [sizing::corner_param $limits ibias]
    set cload    [sizing::corner_param $limits cload]
    set iq_max   [expr {[sizing::spec_bound $limits iq max] * 1e-6}]
    set ugf_min  [expr {[sizing::spec_bound $limits ugf min] * 1e3}]
    set noise_max [expr {[sizing::spec_bound $limits noise max] * 1e-6}]
    set vos_max  [expr {[sizing::spec_bound $limits offset max] * 1e-3}]
    dict set r ibias $ibias
    dict set r cload $cload

    # pair current from the current budget: the reference, the tail and
    # a second stage of the smallest ratio, within budget_use of the row
    set unit   [expr {$ibias / $mirror_in}]
    set k_min  [lindex $second_ratios 0]
    set i_pair [expr {floor(($budget_use * $iq_max - $ibias) / (2 * (1 + $k_min)) / $unit) * $unit}]
    if {$i_pair < $unit} { error "sizing::preamp_run: the current budget leaves no pair current" }
    dict set r i_pair $i_pair
    dict set r tail   [expr {2 * $i_pair}]

    # pair and load areas from the noise row at that current, then the
    # offset row: the first pair of sizes, in order of area, that meets both
    set tried {}
    set chosen {}
    set candidates {}
    foreach nf_in $in_nf {
        foreach nf_load $load_nf {
            set area [expr {2 * $nf_in * $in_finger * $in_l + 2 * $nf_load * $load_finger * $load_l}]
            lappend candidates [list $area $nf_in $nf_load]
        }
    }
    foreach c [lsort -real -index 0 $candidates] {
        lassign $c area nf_in nf_load
        set w_in   [expr {$nf_in * $in_finger}]
        set w_load [expr {$nf_load * $load_finger}]
        set tag    in${nf_in}_load$nf_load
        set noise {}
        foreach t [list $temp $hot] {
            set m1 [sizing::device pfet $w_in $in_l $i_pair $t [file join $work $tag m1_$t]]
            set m3 [sizing::device nfet $w_load $load_l $i_pair $t [file join $work $tag m3_$t]]
            lappend noise [sizing::pair_noise $m1 $m3]
            if {$t == $temp} { set in27 $m1; set load27 $m3 }
        }
        # the offset is simulated only where the noise is met
        set noisy [tcl::mathfunc::max {*}$noise]
        if {$noisy > $noise_use * $noise_max} {
            lappend tried [list $nf_in $nf_load $area {*}$noise {}]
            continue
        }
        set s_in   [sizing::vt_sigma $in27 $mm_seeds [file join $work $tag mm_in]]
        set s_load [sizing::vt_sigma $load27 $mm_seeds [file join $work $tag mm_load]]
        set vos    [sizing::pair_offset $in27 $load27 $s_in $s_load]
        lappend tried [list $nf_in $nf_load $area {*}$noise $vos]
        if {$offset_sigmas * $vos <= $vos_max} {
            set chosen [list $nf_in $nf_load]
            dict set r noise   $noise
            dict set r vos     $vos
            dict set r m1      $in27
            dict set r m3      $load27
            break
        }
    }
    dict set r area_tried $tried
    if {$chosen eq {}} { error "sizing::preamp_run: no pair and load meet the noise and offset rows: $tried" }
    lassign $chosen nf_in nf_load
    dict set r nf_in   $nf_in
    dict set r nf_load $nf_load
    dict set r floor   [sizing::pair_floor [dict get $r m1] [dict get $r m3] $temp]

    # Miller capacitor from the unity-gain frequency at 70 C, where gm1
    # of the weak-inversion pair is lowest
    set m1_hot [sizing::device pfet [expr {$nf_in * $in_finger}] $in_l $i_pair $hot [file join $work cc m1]]
    set cc_want [expr {[dict get $m1_hot gm] / (2 * acos(-1) * $ugf_margin * $ugf_min)}]
    lassign [sizing::cap_side_for [expr {$cc_want / $cap_units}] $cap_side [file join $work cc side]] side cu
    set cc [expr {$cap_units * $cu}]
    dict set r gm1_hot $m1_hot
    dict set r cc_want $cc_want
    dict set r side    $side
    dict set r cc      $cc

    # second stage from the phase-margin budget: the smallest ratio to
    # the tail that reaches pm_target, its width set so that N1 sits at
    # the load's gate voltage
    set m1 [dict get $r m1]
    set m3 [dict get $r m3]
    set fu [expr {[dict get $m1 gm] / (2 * acos(-1) * $cc)}]
    set stages {}
    set second {}
    foreach k $second_ratios {
        set i6 [expr {$k * 2 * $i_pair}]
        set iq [expr {$ibias + 2 * $i_pair + $i6}]
        if {$iq > $budget_use * $iq_max} { break }
        set w6 [sizing::width_for [dict get $m3 vgs] $m6_l $i6 $temp [file join $work m6_$k]]
        set finger [expr {round(200 * $w6 / (2 * $m6_nf)) / 200.0}]
        set w6 [expr {2 * $m6_nf * $finger}]
        set m6 [sizing::device nfet $w6 $m6_l $i6 $temp [file join $work m6_$k final]]
        set c1 [expr {[dict get $m6 cgg] + [dict get $m1 cdd] + [dict get $m3 cdd]}]
        set cl [expr {$cload + [dict get $m6 cdd]}]
        set cm [expr {2 * [dict get $m3 cgg] + [dict get $m1 cdd] + [dict get $m3 cdd]}]
        set st [sizing::phase_margin $fu [dict get $m6 gm] $cc $c1 $cl [dict get $m3 gm] $cm]
        dict set st k $k
        dict set st i6 $i6
        dict set st iq $iq
        dict set st m6 $m6
        dict set st finger $finger
        dict set st c1 $c1
        dict set st cl $cl
        lappend stages $st
        if {[dict get $st pm] >= $pm_target} { set second $st; break }
    }
    dict set r stages $stages
    if {$second eq {}} { error "sizing::preamp_run: no second stage within the current budget reaches $pm_target deg" }
    dict set r second $second
    dict set r fu     $fu
    dict set r fu_hot [expr {[dict get $m1_hot gm] / (2 * acos(-1) * $cc)}]

    # DC gain at 1 Hz from the devices' output conductance at the n
    # decks' drain voltage; the cascoded mirror outputs are left out
    set m6 [dict get $second m6]
    set a0 [expr {[dict get $m1 gm] / ([dict get $m1 gds] + [dict get $m3 gds]) * [dict get $m6 gm] / [dict get $m6 gds]}]
    dict set r a0_db [expr {20 * log10($a0)}]

    # mirror units: mirror_in on IBIAS, then the tail and the second stage
    set units [list $mirror_in [expr {round(2 * $i_pair / $unit)}] [expr {round([dict get $second i6] / $unit)}]]
    dict set r mirror_units $units
    return $r
}

# ---- Output ------------------------------------------------------------------------------

# Keys and values of the preamp's dict, in the order written.
proc sizing::preamp_pairs {r} {
    variable preamp
    dict with preamp {}
    lassign $mirror mw ml mcl
    set second [dict get $r second]
    return [list \
        primitive    preamp \
        cell         ecg_preamp \
        kit          sky130A \
        ibias        [format %g [dict get $r ibias]] \
        i_pair       [format %g [dict get $r i_pair]] \
        i_second     [format %g [dict get $second i6]] \
        in_w         $in_finger \
        in_l         $in_l \
        in_nf        [dict get $r nf_in] \
        load_w       $load_finger \
        load_l       $load_l \
        load_nf      [dict get $r nf_load] \
        m6_w         [dict get $second finger] \
        m6_l         $m6_l \
        m6_nf        $m6_nf \
        mirror_w     $mw \
        mirror_l     $ml \
        mirror_cas_l $mcl \
        mirror_units [dict get $r mirror_units] \
        cap_unit_w   [dict get $r side] \
        cap_unit_l   [dict get $r side] \
        cap_grid     $cap_grid]
}

proc sizing::preamp_dict_text {r} {
    return [sizing::dict_file "kit operating points" "ecg_preamp: sizes and bias of the PMOS-input Miller preamp" \
                [sizing::preamp_pairs $r] 12 sizing/preamp.tcl]
}

# Text of each part's dict, by cell, as wlk::preamp_parts derives it.
proc sizing::preamp_part_texts {r} {
    set about {
        pair_in_preamp   "input pair of the preamp, n-tap ring on its tail"
        pair_load_preamp "mirror load of the preamp's input pair"
        pair_m6_preamp   "second-stage device of the preamp, two halves in parallel"
        mirror_p_preamp  "PMOS mirror of the preamp: IBIAS in, the tail and the second stage out"
        caparray_preamp  "Miller capacitor of the preamp, its bottom plate on OUT"
    }
    set out {}
    dict for {cell part} [wlk::preamp_parts [dict remove [sizing::preamp_pairs $r] primitive]] {
        dict set out $cell [sizing::dict_file "the preamp's sizing" [dict get $about $cell] $part 10 sizing/preamp.tcl]
    }
    return $out
}

# Hand figures that the schematic benches are compared with, one per
# line, name then value in the row's unit.
proc sizing::preamp_hand {r} {
    set second [dict get $r second]
    set rows [list \
        ugf_khz      [expr {[dict get $r fu] / 1e3}] \
        ugf_hot_khz  [expr {[dict get $r fu_hot] / 1e3}] \
        pm_deg       [dict get $second pm] \
        a0_db        [dict get $r a0_db] \
        noise_uvrms  [expr {[lindex [dict get $r noise] 0] * 1e6}] \
        noise_hot_uvrms [expr {[lindex [dict get $r noise] 1] * 1e6}] \
        offset_sigma_mv [expr {[dict get $r vos] * 1e3}] \
        iq_ua        [expr {[dict get $second iq] * 1e6}]]
    set text "# Generated by sizing/preamp.tcl from kit operating points\n"
    append text "# hand figures of ecg_preamp at tt, 27 C unless named hot (70 C)\n"
    foreach {name value} $rows { append text [format "%-16s %.4g\n" $name $value] }
    return $text
}

proc sizing::preamp_report {r} {
    set second [dict get $r second]
    set m1 [dict get $r m1]
    set m3 [dict get $r m3]
    set m6 [dict get $second m6]
    set out {}
    lappend out [format "pair current           %.3g A a device, tail %.3g A" [dict get $r i_pair] [dict get $r tail]]
    foreach t [dict get $r area_tried] {
        lassign $t nf_in nf_load area n27 n70 vos
        set offset [expr {$vos eq {} ? "not run" : [format "%.3f mV" [expr {$vos * 1e3}]]}]
        lappend out [format "pair %2d x %g um, load %d x %g um  area %6.0f um2  noise %.3f / %.3f uVrms  offset sigma %s" \
                         $nf_in [dict get $sizing::preamp in_finger] $nf_load [dict get $sizing::preamp load_finger] \
                         $area [expr {$n27 * 1e6}] [expr {$n70 * 1e6}] $offset]
    }
    lappend out [format "gm1, gm3 at 27 C       %.4g S, %.4g S (gm1 %.4g S at 70 C)" [dict get $m1 gm] [dict get $m3 gm] [dict get $r gm1_hot gm]]
    lappend out [format "thermal floor          %.1f nV/sqrt(Hz)" [expr {[dict get $r floor] * 1e9}]]
    lappend out [format "CC                     %.4g F wanted, %d units of %g um = %.4g F" \
                     [dict get $r cc_want] [dict get $sizing::preamp cap_units] [dict get $r side] [dict get $r cc]]
    lappend out [format "unity gain             %.1f kHz at 27 C, %.1f kHz at 70 C" [expr {[dict get $r fu] / 1e3}] [expr {[dict get $r fu_hot] / 1e3}]]
    foreach st [dict get $r stages] {
        lappend out [format "second stage x%d        I6 %.3g A, M6 W %.4g um, gm6 %.4g S, C1 %.3g F, p2 %.0f Hz, zero %.0f Hz, mirror %.0f Hz, PM %.1f deg, iq %.3g A" \
                         [dict get $st k] [dict get $st i6] [dict get $st m6 w] [dict get $st m6 gm] [dict get $st c1] \
                         [dict get $st p2] [dict get $st z] [dict get $st p_mirror] [dict get $st pm] [dict get $st iq]]
    }
    lappend out [format "DC gain                %.1f dB" [dict get $r a0_db]]
    lappend out [format "mirror units           %s" [dict get $r mirror_units]]
    return [join $out \n]
}

# ---- Main ----------------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh sizing/preamp.tcl OUTDIR"
        exit 2
    }
    set outdir [file normalize [lindex $::argv 0]]
    file mkdir $outdir
    set t0 [clock milliseconds]
    if {[catch {sizing::preamp_run $outdir} r]} {
        puts stderr "preamp.tcl: $r"
        exit 1
    }
    puts [sizing::preamp_report $r]
    sizing::write_file [file join $outdir ecg_preamp.dict] [sizing::preamp_dict_text $r]
    dict for {cell text} [sizing::preamp_part_texts $r] {
        sizing::write_file [file join $outdir $cell.dict] $text
    }
    sizing::write_file [file join $outdir preamp_hand.txt] [sizing::preamp_hand $r]
    puts "wrote the dicts of ecg_preamp and its parts, and preamp_hand.txt, to $outdir in [expr {([clock milliseconds] - $t0) / 1000}] s"
}
