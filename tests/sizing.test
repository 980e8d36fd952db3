# ----------------------------------------------------------------------
# sizing.test  Paper equations, n extraction, sizing and cross-check
# ----------------------------------------------------------------------

source [file join $root sizing size.tcl]

proc run_dir {tag} {
    set dir [file join $::root build tests sizing $tag]
    file delete -force $dir
    return $dir
}

proc rounded {value digits} { format %.${digits}f $value }

# ---- Worked values of the reference paper ---------------------------------------------

# Section 2, equations (1) and (2), with the gm of its Table 1.
test paper-single-pole {899.54 Hz from 4.15e-7 S and 3.78e-7 S with 35 pF} -body {
    rounded [sizing::pole_gm 4.15e-7 3.78e-7 35e-12] 2
} -result 899.54

# Section 6 gives N = 1 to 4 from f1 = 901.12 Hz, not from R = 5.04 MOhm,
# which with 35 pF gives 902.24 Hz; the input used here is f1.
test paper-cascade {901.12, 579.96, 459.41 and 391.97 Hz from f1 = 901.12 Hz} -body {
    lmap n {1 2 3 4} { rounded [sizing::cascade 901.12 $n] 2 }
} -result {901.12 579.96 459.41 391.97}

test paper-r-gives-902 {R = 5.04 MOhm with 35 pF is 902.24 Hz, not 901.12 Hz} -body {
    rounded [expr {1.0 / (2 * $sizing::pi * 5.04e6 * 35e-12)}] 2
} -result 902.24

# Section 7, equations (15) and (20).
test paper-r-corner {R = 15.96 MOhm for N = 8, 200 Hz and 15 pF} -body {
    rounded [expr {[sizing::r_corner 200 8 15e-12] / 1e6}] 2
} -result 15.96

# Section 3.1: equation (8) with the n of figure 5 at 15 nA gives 906.68 Hz
# when phi_t is taken at 300 K (26.85 C).
test paper-weak-form {906.68 Hz from 15 nA, n 1.383 and 1.527, 35 pF at 300 K} -body {
    rounded [sizing::pole_weak 15e-9 1.383 1.527 35e-12 26.85] 2
} -result 906.68

# Equation (18) inverts equation (20): the current for R gives R back.
test paper-tuning-current {the current of equation (18) gives back its R} -body {
    set i [sizing::tuning_current 15.96e6 2.2 2.0 27]
    rounded [expr {[sizing::phi_t 27] * 4.2 / $i / 1e6}] 2
} -result 15.96

# ---- Refused arguments ------------------------------------------------------------------

foreach {name script pattern} {
    n-zero      {sizing::factor 0}                     {*N '0' must be a whole number*}
    n-half      {sizing::cascade 900 1.5}              {*N '1.5' must be a whole number*}
    c-negative  {sizing::pole_gm 1e-7 1e-7 -35e-12}    {*c '-35e-12' must be positive*}
    c-zero      {sizing::r_corner 200 8 0}             {*c '0' must be positive*}
    gm-text     {sizing::pole_gm abc 1e-7 35e-12}      {*gm1 'abc' is not a number*}
    temp-text   {sizing::pole_weak 1e-9 2 2 1e-12 hot} {*temp 'hot' is not a number*}
} {
    test paper-refuses-$name "refused: $script" -body {
        list [catch $script msg] [string match $pattern $msg]
    } -result {1 1}
}

# ---- n extraction -------------------------------------------------------------------------

# Design review O3: the slope over +/-5 % agrees with gm within 3 % at
# 60 and 120 nA for both devices.
foreach type {nfet pfet} {
    test nextract-agrees-$type "$type n from gm and slope agree at 60 and 120 nA" -body {
        set out {}
        foreach i {60e-9 120e-9} {
            set p [sizing::n_point $type 4 4 $i 27 tt [run_dir $type$i]]
            sizing::n_check $p
            lappend out [expr {abs([dict get $p diff]) < 0.03}]
        }
        set out
    } -result {1 1}
}

test nextract-gm-halved-fails {halving gm doubles n from gm and fails the check} -body {
    set p [sizing::n_point pfet 4 4 60e-9 27 tt [run_dir halved]]
    dict set p gm [expr {[dict get $p gm] / 2}]
    dict set p n_gm [expr {[dict get $p n_gm] * 2}]
    dict set p diff [expr {[dict get $p n_slope] / [dict get $p n_gm] - 1}]
    list [catch {sizing::n_check $p} msg] [string match "*differ by -5*%*over 3 %*" $msg]
} -result {1 1}

test nextract-limit {a difference just past 3 % fails, just inside passes, either sign} -body {
    set out {}
    foreach diff {0.0301 -0.0301 0.0299 -0.0299} {
        set p [dict create type pfet i 6e-8 temp 27 n_gm 2.0 n_slope [expr {2.0 * (1 + $diff)}] diff $diff]
        lappend out [catch {sizing::n_check $p}]
    }
    set out
} -result {1 1 0 0}

# The operating point itself: n at 15 nA lies near the plan's design
# probe (2.18 and 2.01) and the measured current equals the target.
test nextract-15na {n at 15 nA, tt, 27 C, and the current it ran at} -body {
    set out {}
    foreach type {nfet pfet} {
        set p [sizing::n_point $type 4 4 15e-9 27 tt [run_dir op$type]]
        lappend out [rounded [dict get $p n_gm] 2] [expr {abs([dict get $p id] / 15e-9 - 1) < 0.001}]
    }
    set out
} -result {2.18 1 2.02 1}

test nextract-no-ngspice {a missing ngspice is an error} -body {
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
    unset -nocomplain ::auto_execs
    set code [catch {sizing::n_point nfet 4 4 15e-9 27 tt [run_dir noexe]} msg]
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs
    list $code $msg
} -result {1 {sizing::ngspice: ngspice is not on PATH}}

test nextract-failed-run {a deck that ngspice cannot run is an error} -body {
    list [catch {sizing::ngspice n_nfet.sp [run_dir failed] ".include \"/nonexistent/models.spice\"\n"} msg] \
         [string match "sizing::ngspice: *" $msg]
} -result {1 1}

test nextract-unparsed {a missing, repeated or garbled printed value is an error} -body {
    set out {}
    foreach text {"v(g1) = 1.0\nv(g1) = 2.0" "v(g2) = 1.0" "v(g1) = one"} {
        lappend out [catch {sizing::printed $text v(g1)}]
    }
    set out
} -result {1 1 1}

test nextract-bad-device {an unknown device type or a bad size is an error} -body {
    list [catch {sizing::n_point nokit 4 4 1e-9 27 tt [run_dir bad]}] \
         [catch {sizing::n_point nfet -4 4 1e-9 27 tt [run_dir bad]}]
} -result {1 1}

foreach type {nfet pfet} {
    test nextract-mm-deck-$type "the committed mm_$type.sp equals its generator's output" -body {
        set fh [open [file join $root sizing mm_$type.sp]]
        set text [read $fh]
        close $fh
        expr {$text eq [sizing::mm_deck $type 40]}
    } -result 1
}

# The kit's continuous MIM model at tt: 2.00 fF/um2 on the drawn side
# widened by 0.15 um, so a 20 um square unit is 2.00 x 20.15^2 = 812.0 fF.
test mim-unit-hand {a 20 um MIM unit at tt within 1 % of the model's formula} -body {
    set c [sizing::cap_unit 20 20 typical [run_dir mim]]
    expr {abs($c / (2.00e-15 * 20.15 * 20.15) - 1) < 0.01}
} -result 1

test mim-unit-corners {the high and low capacitor corners bracket tt} -body {
    set t [sizing::cap_unit 20 20 typical [run_dir mimt]]
    set h [sizing::cap_unit 20 20 high [run_dir mimh]]
    set l [sizing::cap_unit 20 20 low [run_dir miml]]
    list [expr {$h > 1.1 * $t}] [expr {$l < 0.9 * $t}]
} -result {1 1}

# The kit's continuous models put all MOS mismatch in the threshold:
# sigma(Vth) = sw_mm_vth0 / sqrt(W L), so in weak inversion the unit
# current spread is sigma(Vth) / (n phi_t). The simulated spread of a
# 4 um by 8 um unit at 0.833 nA lies within 30 % of that.
proc kit_mm_vth0 {type} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    set fh [open $path]
    set text [read $fh]
    close $fh
    if {![regexp -line "sw_mm_vth0_sky130_fd_pr__${type}_g5v0d10v5\\s*=\\s*(\\S+)" $text -> v]} {
        error "no sw_mm_vth0 for $type in $path"
    }
    return $v
}

foreach type {nfet pfet} {
    test mismatch-hand-$type "$type unit spread within 30 % of sigma(Vth) / (n phi_t)" -body {
        set p    [sizing::n_point $type 4 8 0.8333e-9 27 tt [run_dir mmop$type]]
        set hand [expr {[kit_mm_vth0 $type] / sqrt(32.0) / ([dict get $p n_gm] * [sizing::phi_t 27])}]
        set sim  [dict get [sizing::mm_sigma $type 4 8 [dict get $p vgs] {1 2 3} [run_dir mm$type]] sigma]
        expr {abs($sim / $hand - 1) < 0.30}
    } -result 1
}

# ---- Sizing helpers -----------------------------------------------------------------------

test size-f3db-equal-poles {four equal poles give equation (15)'s factor} -body {
    rounded [expr {[sizing::f3db {100 100 100 100}] / (100 * [sizing::factor 4])}] 6
} -result 1.000000

test size-f3db-order {f-3dB does not depend on the order of unequal poles} -body {
    expr {abs([sizing::f3db {300 300 300 280}] - [sizing::f3db {280 300 300 300}]) < 1e-9}
} -result 1

test size-ratio-nearest {the nearest whole-unit ratio, in lowest terms} -body {
    list [sizing::ratio_for 0.352 6] [sizing::ratio_for 0.31 6] [sizing::ratio_for 0.52 6] [sizing::ratio_for 0.48 6]
} -result {{1 3} {1 3} {1 2} {1 2}}

# Equal weights of 1/4, sigma s on every unit, 3 input units, 1 output
# unit and a feed of 1: s^2 (1/3 + 2/16 + 1/4 + 1/4 + 2/16) = 1.0833 s^2.
test size-f3db-sigma-hand {sigma of f-3dB against a hand calculation} -body {
    rounded [sizing::f3db_sigma {0.25 0.25 0.25 0.25} 0.04 0.04 3 1 1] 5
} -result [rounded [expr {0.04 * sqrt(1.0 / 3 + 0.125 + 0.25 + 0.25 + 0.125)}] 5]

# A feed of 4 units quarters both feed terms: s^2 (1/3 + 2/16 + 2/16 +
# 2/16) = 0.7083 s^2.
test size-f3db-sigma-feed {a feed of four units against a hand calculation} -body {
    rounded [sizing::f3db_sigma {0.25 0.25 0.25 0.25} 0.04 0.04 3 1 4] 5
} -result [rounded [expr {0.04 * sqrt(1.0 / 3 + 0.125 + 0.0625 + 0.0625 + 0.125)}] 5]

test size-f3db-sigma-sides {a larger NMOS sigma and a larger PMOS sigma each raise it} -body {
    set base [sizing::f3db_sigma {0.25 0.25 0.25 0.25} 0.03 0.03 6 2 8]
    list [expr {[sizing::f3db_sigma {0.25 0.25 0.25 0.25} 0.04 0.03 6 2 8] > $base}] \
         [expr {[sizing::f3db_sigma {0.25 0.25 0.25 0.25} 0.03 0.04 6 2 8] > $base}]
} -result {1 1}

# 12 input units, 4 on each output and a feed of 16, unit sigmas of 3 %
# and 4 %: fall 3 % sqrt(1/4 + 1/12) = 1.732 %, rise
# sqrt(9 (1/16 + 1/12) + 16 (1/16 + 1/4)) % = 2.512 %.
test size-output-sigmas-hand {output sigmas against a hand calculation} -body {
    lmap s [sizing::output_sigmas 0.03 0.04 12 4 16] { rounded [expr {100 * $s}] 3 }
} -result {1.732 2.512}

# with the feed at the outputs' own count the rise output carries the
# fall output's NMOS error and two PMOS units' worth of spread
test size-output-sigmas-equal-feed {a feed of the outputs' count adds the PMOS input and output} -body {
    lassign [sizing::output_sigmas 0.03 0.04 12 4 4] fall rise
    rounded [expr {$rise - sqrt($fall ** 2 + 0.04 ** 2 * 2 / 4)}] 9
} -result 0.000000000

test size-output-sigmas-feed {a larger feed lowers the rise sigma and leaves the fall sigma} -body {
    lassign [sizing::output_sigmas 0.03 0.04 12 4 4] fall_a rise_a
    lassign [sizing::output_sigmas 0.03 0.04 12 4 16] fall_b rise_b
    list [expr {$fall_a == $fall_b}] [expr {$rise_b < $rise_a}]
} -result {1 1}

foreach {name script pattern} {
    sigma-feed-zero   {sizing::f3db_sigma {0.25 0.25 0.25 0.25} 0.04 0.04 3 1 0}  {*feed '0' must be positive*}
    sigma-feed-text   {sizing::f3db_sigma {0.25 0.25 0.25 0.25} 0.04 0.04 3 1 four} {*feed 'four' is not a number*}
    sigma-feed-absent {sizing::f3db_sigma {0.25 0.25 0.25 0.25} 0.04 0.04 3 1}    {*wrong # args*}
    outputs-feed-zero {sizing::output_sigmas 0.03 0.04 12 4 0}                     {*feed '0' must be positive*}
    outputs-in-text   {sizing::output_sigmas 0.03 0.04 twelve 4 16}                {*in 'twelve' is not a number*}
} {
    test size-refuses-$name "refused: $script" -body {
        list [catch $script msg] [string match $pattern $msg]
    } -result {1 1}
}

# Edge ratios 1.28 and 1.25 against 105 Hz and 200 Hz: 134.4 Hz and
# 160 Hz bound the centre, which keeps 25.6 / 294.4 = 8.70 % on each side.
test size-equal-margin-centre {the centre of equal margins against a hand calculation} -body {
    lassign [sizing::equal_margin_centre 1.28 1.25 {min 105 max 200}] f m
    list [rounded $f 2] [rounded [expr {100 * $m}] 2]
} -result {146.09 8.70}

test size-short-edges {a margin just under 8 % at either edge is short} -body {
    list [sizing::short_edges {0.079 0.081} 0.08] [sizing::short_edges {0.081 0.079} 0.08] \
         [sizing::short_edges {0.081 0.081} 0.08] [sizing::short_edges {0.07 0.07} 0.08]
} -result {slow fast {} {slow fast}}

test size-spec-limits {the f3db row's limits are read from the locked file} -body {
    sizing::spec_limits [file join $root signoff gmc_lpf4.limits.toml] f3db
} -result {min 105 max 200}

test size-spec-limits-missing {a missing row, file or bound is an error} -body {
    set dir [run_dir limits]
    file mkdir $dir
    set fh [open [file join $dir lim.toml] w]
    puts $fh "\[\[spec\]\]\nname = \"f3db\"\nmin = 105\n"
    close $fh
    list [catch {sizing::spec_limits [file join $root signoff gmc_lpf4.limits.toml] nokit}] \
         [catch {sizing::spec_limits [file join $dir none.toml] f3db}] \
         [catch {sizing::spec_limits [file join $dir lim.toml] f3db}]
} -result {1 1 1}

# ---- Schematic cross-check ------------------------------------------------------------------

# A rise and a fall stage at the sized current and capacitor; each pole
# lies within 5 % of equation (1) with the simulated gm.
test size-stage-xcheck {rise and fall poles within 5 % of equation (1)} -body {
    set fh [open [file join $root params gmc_lpf4.dict]]
    set text [read $fh]
    close $fh
    regexp -line {^stage_current\s+(\S+)} $text -> i
    regexp -line {^cap_unit_w\s+(\S+)} $text -> side
    regexp -line {^cap_units\s+(\S+)} $text -> units
    set cu [sizing::cap_unit $side $side typical [run_dir xcap]]
    set x  [sizing::stage_xcheck $i [expr {$units * $cu}] [run_dir xcheck]]
    sizing::xcheck_misses $x 0.05
} -result {}

test size-xcheck-limit {a pole just past 5 % from equation (1) is a miss, in either stage} -body {
    list [sizing::xcheck_misses {rise {ratio 1.051} fall {ratio 1.049}} 0.05] \
         [sizing::xcheck_misses {rise {ratio 0.951} fall {ratio 0.949}} 0.05] \
         [sizing::xcheck_misses {rise {ratio 1.049} fall {ratio 0.951}} 0.05]
} -result {rise fall {}}

# ---- Recentring inputs ----------------------------------------------------------------------

proc wiring_file {tag text} {
    set dir [run_dir $tag]
    file mkdir $dir
    set path [file join $dir wiring.txt]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

test size-wiring-read {the wiring of each node in the order asked, comments skipped} -body {
    sizing::read_wiring [wiring_file wiring_ok "# a comment\nOUT 4e-13\nx1 1.2e-13\nx2 2.2e-13\nx3 3.01e-13\n"] {x1 x2 x3 OUT}
} -result {1.2e-13 2.2e-13 3.01e-13 4e-13}

foreach {name text says} {
    missing-node "x1 1e-13\nx2 1e-13\nx3 1e-13\n"   {*no wiring of OUT*}
    garbled      "x1 1e-13\nx2 two\nx3 1e-13\nOUT 1e-13\n" {*unparsed line 'x2 two'*}
} {
    test size-wiring-$name "a wiring file with a $name is an error" -body {
        sizing::read_wiring [wiring_file wiring_$name $text] {x1 x2 x3 OUT}
    } -returnCodes error -match glob -result $says
}

test size-wiring-no-file {a missing wiring file is an error that names its make target} -body {
    sizing::read_wiring [file join [run_dir wiring_none] absent.txt] {x1}
} -returnCodes error -match glob -result {*no wiring file*make*}

test size-resized-units {every MIM unit takes the new side, other lines stay} -body {
    set text "X1 x1 VSS sky130_fd_pr__cap_mim_m3_1 l=20.93 w=20.93\nX2 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4\nC1 x1 VSS 1f"
    split [sizing::resized $text 20.82] \n
} -result {{X1 x1 VSS sky130_fd_pr__cap_mim_m3_1 l=20.82 w=20.82} {X2 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4} {C1 x1 VSS 1f}}

test size-resized-no-unit {a netlist without a MIM unit is an error} -body {
    sizing::resized "C1 x1 VSS 1f" 20.82
} -returnCodes error -match glob -result {*holds no MIM unit*}

# wiring on a node lowers its pole as the same capacitance more would
test size-poles-wiring {the wiring adds to each node, the load to the last} -body {
    set a [sizing::filter_poles 3e-9 4.2 14e-12 27 4 1e-12 {1e-12 0 0 0}]
    set b [sizing::filter_poles 3e-9 4.2 15e-12 27 4 1e-12]
    list [expr {abs([lindex $a 0] / [lindex $b 0] - 1) < 1e-12}] [expr {[lindex $a 1] > [lindex $b 1]}] \
         [expr {abs([lindex $a 3] / [lindex $a 1] - 14.0 / 15) < 1e-12}]
} -result {1 1 1}
