# ----------------------------------------------------------------------
# cases.tcl  Draws the layout-check test cases into build/cases
# ----------------------------------------------------------------------
# Run by Magic from the project root. Each case is a .mag cell drawn
# from the library's own drawing code with one change, and a parameter
# file that tells the checks what was intended.

set root [file normalize [pwd]]
lappend auto_path [file join $root tcl]
package require wimlayoutkit

set out [file join $root build cases]
file delete -force $out
file mkdir [file join $out mag] [file join $out params]

# ---- Writing -------------------------------------------------------------------------

# Paints shapes and plain labels {net layer x y}; no ports, no LEF.
proc write_case {name shapes labels params} {
    set dir [file join $::out mag]
    wlk::mg cellname create $name
    wlk::mg load $name -silent
    wlk::mg units internal
    wlk::mg snap internal
    wlk::paint_shapes $shapes
    foreach lab $labels {
        lassign $lab net layer x y
        wlk::mg box values $x $y $x $y
        wlk::mg label $net c $layer
    }
    set here [pwd]
    cd $dir
    wlk::mg save $name
    cd $here

    set fh [open [file join $::out params $name.dict] w]
    puts $fh "primitive [dict get $params primitive]"
    puts $fh "cell      $name"
    foreach key {ring net nwell_net shield} {
        if {[dict exists $params $key]} { puts $fh "$key [dict get $params $key]" }
    }
    close $fh
    puts "case   $name"
}

# Label boxes of the library become point labels at their centres.
proc point_labels {labels} {
    lmap lab $labels {
        lassign $lab net layer x1 y1 x2 y2
        list $net $layer [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
    }
}

# ---- Changes to a drawing --------------------------------------------------------------

# Moves the k-th gate (from 0, left to right) of a row by dx.
proc shift_gate {shapes gate_layer k dx} {
    set gates [lsort -integer -index 1 [lsearch -all -inline -index 0 $shapes $gate_layer]]
    set old [lindex $gates $k]
    set i [lsearch -exact $shapes $old]
    lassign $old layer x1 y1 x2 y2
    return [lreplace $shapes $i $i [list $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]]
}

# Cuts a slit one grid step wide at x through every shape of the layers
# that lies wholly below y, so that a loop's bottom side opens.
proc slit {shapes layers x y} {
    set cut {}
    foreach s $shapes {
        lassign $s layer x1 y1 x2 y2
        if {$layer in $layers && $y2 <= $y && $x1 < $x && $x + 1 < $x2} {
            lappend cut [list $layer $x1 $y1 $x $y2] [list $layer [expr {$x + 1}] $y1 $x2 $y2]
        } else {
            lappend cut $s
        }
    }
    return $cut
}

# ---- Pair cases ----------------------------------------------------------------------

set pair {
    cell pair_case kit sky130A type nfet w 2 l 1 nf 2 pattern abba dummies 1
    ring ptap ring_width 0.41 net VSS
}
set pair_params {primitive pair ring ptap net VSS}

# A primitive's own drawing, with the k-th gate moved by dx where k >= 0.
proc drawn_case {name primitive params case_params {finger -1} {dx 0}} {
    set draw   [wlk::${primitive}_draw $params]
    set shapes [dict get $draw shapes]
    if {$finger >= 0} { set shapes [shift_gate $shapes mvnmos $finger $dx] }
    write_case $name $shapes [point_labels [dict get $draw labels]] $case_params
}

proc pair_case {name args} { drawn_case $name pair $::pair $::pair_params {*}$args }

# Gates from the left: dummy, A, B, B, A, dummy. Moving one A finger by
# dx moves A's centroid by dx/2 and the common point by dx/4, so each
# device lies dx/4 from the common point.
pair_case centroid_pass
pair_case centroid_a_10nm   1 2
pair_case centroid_a_20nm   1 4

# ---- Mirror cases ------------------------------------------------------------------

set mirror {
    cell mirror_case kit sky130A type nfet w 2 l 4 cas_w 2 cas_l 0.5 ratio {4 4 2}
    dummies 1 ring ptap ring_width 0.41 net VSS
}
set mirror_params {primitive mirror ring ptap net VSS}

# One row of pairs IN, OUT1, OUT2, OUT1, IN: gates from the left are a
# dummy, then M C C M for each pair. Moving one finger of a branch of f
# fingers by dx moves it dx/f and the common point (20 fingers) dx/20.
proc mirror_case {name args} { drawn_case $name mirror $::mirror $::mirror_params {*}$args }

mirror_case mirror_pass
mirror_case mirror_out1_worst  5 4
mirror_case mirror_out2_worst  9 4
mirror_case mirror_out2_25nm   9 5

# ---- Capacitor array cases --------------------------------------------------------------

set array {
    cell array_case kit sky130A w 8 l 8 grid {4 2} groups 2 counts {4 4} shield on net VSS
}
set array_params {primitive caparray net VSS shield on}

# The array with its shield (the largest metal5 shape) replaced by the
# given boxes.
proc shield_case {name boxes {labels {}}} {
    set draw   [wlk::caparray_draw $::array]
    set shapes [dict get $draw shapes]
    set big {}
    set area 0
    foreach s $shapes {
        lassign $s layer x1 y1 x2 y2
        if {$layer eq "metal5" && ($x2 - $x1) * ($y2 - $y1) > $area} {
            set big $s
            set area [expr {($x2 - $x1) * ($y2 - $y1)}]
        }
    }
    set i [lsearch -exact $shapes $big]
    set shapes [lreplace $shapes $i $i]
    foreach b $boxes { lappend shapes [list metal5 {*}$b] }
    if {$labels eq {}} {
        lassign [lindex $boxes 0] x1 y1 x2 y2
        set labels [list [list VSS metal5 [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]]
    }
    foreach lab [point_labels [dict get $draw labels]] {
        if {[lindex $lab 0] ne "VSS"} { lappend labels $lab }
    }
    write_case $name $shapes $labels $::array_params
}

set draw [wlk::caparray_draw $array]
lassign [wlk::shapes_bbox [dict get $draw shapes] mimcap] cx1 cy1 cx2 cy2
set capm [list $cx1 $cy1 $cx2 $cy2]

# the top-plate tracks and bands left of the capm box, within its y-span
set wx1   [lindex [wlk::shapes_bbox [dict get $draw shapes] metal3] 0]
set wires [list $wx1 $cy1 $cx1 $cy2]

# just inside the limit: the shield exactly on the capm box and the wires
shield_case shield_pass [list $capm $wires]

# one grid step short on each side of the capm box in turn
shield_case shield_short_left   [list [list [expr {$cx1 + 1}] $cy1 $cx2 $cy2] $wires]
shield_case shield_short_right  [list [list $cx1 $cy1 [expr {$cx2 - 1}] $cy2] $wires]
shield_case shield_short_bottom [list [list $cx1 [expr {$cy1 + 1}] $cx2 $cy2] $wires]
shield_case shield_short_top    [list [list $cx1 $cy1 $cx2 [expr {$cy2 - 1}]] $wires]

# the outer track one grid step out of the shield
shield_case shield_track_out [list $capm [list [expr {$wx1 + 1}] $cy1 $cx1 $cy2]]

# the array as drawn, then without its top-plate labels
set drawn [point_labels [dict get $draw labels]]
write_case shield_drawn [dict get $draw shapes] $drawn $array_params
write_case shield_unlabelled [dict get $draw shapes] \
    [lsearch -all -inline -not -regexp -index 0 $drawn {^T[0-9]+$}] $array_params

# a hole over the first active unit, the shield in four pieces around it
set ux1 [expr {[wlk::to_iu 8] + [wlk::cap_iu gap]}]
set uy1 $ux1
set ux2 [expr {$ux1 + [wlk::to_iu 8]}]
set uy2 [expr {$uy1 + [wlk::to_iu 8]}]
shield_case shield_hole [list \
    [list $cx1 $cy1 $cx2 $uy1] [list $cx1 $uy2 $cx2 $cy2] \
    [list $cx1 $uy1 $ux1 $uy2] [list $ux2 $uy1 $cx2 $uy2] $wires]

# the shield labelled with another net
shield_case shield_other_net [list $capm $wires] \
    [list [list SHLD metal5 [expr {($cx1 + $cx2) / 2}] [expr {($cy1 + $cy2) / 2}]]]

# ---- One-group array cases ----------------------------------------------------------------

set lone {
    cell lone_case kit sky130A w 8 l 8 grid {2 2} groups 1 counts 4 shield on net VSS bottom B
}
set lone_params {primitive caparray net VSS shield on}

# Moves the unit whose lower-left corner is (x, y), with its contacts, by dx.
proc shift_unit {shapes x y dx} {
    lassign [lsearch -inline -regexp $shapes "^mimcap $x $y "] - ux1 uy1 ux2 uy2
    lmap s $shapes {
        lassign $s layer x1 y1 x2 y2
        if {$layer in {mimcap mimcc} && $x1 >= $ux1 && $x2 <= $ux2 && $y1 >= $uy1 && $y2 <= $uy2} {
            set s [list $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
        }
        set s
    }
}

# Four active units inside twelve dummies. Moving the lower-left dummy
# by dx moves the centre of the sixteen units, the common point, by
# dx/16, and the group lies that far from it.
proc lone_case {name {dx 0}} {
    set draw   [wlk::caparray_draw $::lone]
    set shapes [dict get $draw shapes]
    if {$dx} { set shapes [shift_unit $shapes 0 0 $dx] }
    write_case $name $shapes [point_labels [dict get $draw labels]] $::lone_params
}

lone_case centroid_lone_pass
lone_case centroid_lone_40nm  8
lone_case centroid_lone_80nm  16

# ---- Array of interleaved groups ------------------------------------------------------------

set groups {
    cell groups_case kit sky130A w 8 l 14.3 grid {4 4} groups 4 counts {6 2 6 2} shield on net VSS
    bottoms {A B C D}
}
set groups_params {primitive caparray net VSS shield on}

# Drops the shapes of the listed layers that lie within the unit whose
# lower-left corner is (x, y).
proc drop_in_unit {shapes x y layers} {
    lassign [lsearch -inline -regexp $shapes "^mimcap $x $y "] - ux1 uy1 ux2 uy2
    set out {}
    foreach s $shapes {
        lassign $s layer x1 y1 x2 y2
        if {$layer in $layers && $x1 >= $ux1 && $x2 <= $ux2 && $y1 >= $uy1 && $y2 <= $uy2} { continue }
        lappend out $s
    }
    return $out
}

# The sixteen units inside a ring of twenty dummies: T2 and T4 (two
# units each) on the diagonals of the centre, T1 and T3 around them.
# Moving the lower-left dummy by dx moves the common point, the centre
# of the 36 units, by dx/36, and every group lies that far from it.
# Moving T2's lower unit by dx moves T2 dx/2, so it lies 17 dx/36 off.
proc groups_case {name {change {}}} {
    set draw   [wlk::caparray_draw $::groups]
    set shapes [dict get $draw shapes]
    set px     [expr {[wlk::to_iu 8] + [wlk::cap_iu gap]}]
    set py     [expr {[wlk::to_iu 14.3] + [wlk::cap_iu gap]}]
    lassign $change what dx
    switch -- $what {
        dummy  { set shapes [shift_unit $shapes 0 0 $dx] }
        cf     { set shapes [shift_unit $shapes [expr {2 * $px}] [expr {2 * $py}] $dx] }
        untie  { set shapes [drop_in_unit $shapes $px 0 mimcc] }
        remove { set shapes [drop_in_unit $shapes $px 0 {mimcap mimcc}] }
    }
    write_case $name $shapes [point_labels [dict get $draw labels]] $::groups_params
}

groups_case groups_pass
groups_case groups_dummy_175nm {dummy 35}
groups_case groups_dummy_180nm {dummy 36}
groups_case groups_cf_10nm     {cf 2}
groups_case groups_cf_15nm     {cf 3}
groups_case groups_untied_ring {untie}
groups_case groups_ring_gap    {remove}

# ---- Stage cases for the well check --------------------------------------------------------

set stage {
    cell stage_case kit sky130A form fall w_n 2 l_n 4 w_p 2 l_p 4 nf 2 dummies 1 ring_width 0.41
}
set stage_params {primitive stage}

proc stage_case {name islands {drop_bar 0}} {
    set draw   [wlk::stage_draw $::stage $islands]
    set shapes [dict get $draw shapes]
    # the bar that joins the two islands on S
    if {$drop_bar} { set shapes [lsearch -all -inline -not -exact $shapes [dict get $draw bar]] }
    write_case $name $shapes [point_labels [dict get $draw labels]] $::stage_params
}

stage_case wells_fall_pass {}

# the deep n-well and its n-well ring on X instead of S
set islands [wlk::stage_islands $stage]
lset islands 0 [dict replace [lindex $islands 0] well X]
stage_case wells_fall_dnw_on_x $islands

# without the bar the PMOS island's well carries no label at all
stage_case wells_fall_no_net {} 1

# ---- Labelled rows ---------------------------------------------------------------------

# A row of nfet fingers inside a p-tap ring on VSS, with a label on every
# gate pad (the device's gate net) and on every strip. Fingers of one
# device are joined by name only, which the checks read as one device.
proc row_draw {fingers {untie 0}} {
    set w  [wlk::to_iu 2]
    set l  [wlk::to_iu 1]
    set drains {}
    set level  {}
    foreach dev [lsort -unique $fingers] {
        dict set drains $dev D$dev
        dict set level  $dev 0
    }
    set row [wlk::mosrow nfet $w $l $fingers $drains S VSS 1 $level]
    set shapes [dict get $row shapes]
    # the row's last shape is the right dummy's tie to its outer strip
    if {$untie} { set shapes [lrange $shapes 0 end-1] }
    set labels {}
    set yc [lindex [dict get $row levels] 0]
    foreach g [dict get $row gates] {
        lassign $g dev gx1 gx2
        set net [expr {$dev eq {} ? "VSS" : "G$dev"}]
        lappend labels [list $net li [expr {($gx1 + $gx2) / 2}] $yc]
    }
    foreach s [dict get $row strips] {
        lassign $s net cx1 cx2 role
        set layer [expr {$role eq "tie" ? "li" : "metal1"}]
        lappend labels [list $net $layer [expr {($cx1 + $cx2) / 2}] [expr {$w / 2}]]
    }
    set width [wlk::to_iu 0.41]
    set hole  [wlk::ring_hole ptap $shapes $width]
    set rd    [wlk::ring_draw ptap $hole $width VSS]
    lappend shapes {*}[dict get $rd shapes]
    lappend labels {*}[point_labels [dict get $rd labels]]
    return [dict create shapes $shapes labels $labels gates [dict get $row gates] yc $yc]
}

# Gates from the left: dummy, A, B, B, C, C, C, C, B, B, A, dummy, so
# A has 2 fingers, B and C 4 each, all centred. Moving one finger of B
# (or C) by dx moves that device dx/4 and the common point dx/10, so it
# lies 3 dx/20 from the common point and the other two dx/10.
set three {A B B C C C C B B A}
foreach {name k} {centroid_b_worst 2 centroid_c_worst 4} {
    set row [row_draw $three]
    write_case $name [shift_gate [dict get $row shapes] mvnmos $k 4] \
        [dict get $row labels] $pair_params
}
set row [row_draw $three]
write_case centroid_three_pass [dict get $row shapes] [dict get $row labels] $pair_params

# The right dummy loses its tie to the outer strip; its gate pad is then
# labelled GA (an active end finger) or left floating.
proc untied_end {gate_net} {
    set row    [row_draw {A B B A} 1]
    set shapes [dict get $row shapes]
    set labels [dict get $row labels]
    set last   [lindex [dict get $row gates] end]
    set x      [expr {([lindex $last 1] + [lindex $last 2]) / 2}]
    set i      [lsearch -exact $labels [list VSS li $x [dict get $row yc]]]
    set labels [lreplace $labels $i $i]
    if {$gate_net ne {}} { lappend labels [list $gate_net li $x [dict get $row yc]] }
    return [list $shapes $labels]
}
set row [row_draw {A B B A}]
write_case dummies_pass [dict get $row shapes] [dict get $row labels] $pair_params
lassign [untied_end GA] shapes labels
write_case dummies_active_end $shapes $labels $pair_params
lassign [untied_end {}] shapes labels
write_case dummies_floating_end $shapes $labels $pair_params

# ---- Ring cases ----------------------------------------------------------------------------

set hole [list 0 0 [wlk::to_iu 4] [wlk::to_iu 3]]
set rw   [wlk::to_iu 0.41]

proc ring_case {name type net nwell params {change {}}} {
    set rd [wlk::ring_draw $type $::hole $::rw $net $nwell]
    set shapes [dict get $rd shapes]
    set labels [point_labels [dict get $rd labels]]
    if {$change ne {}} { lassign [{*}$change $shapes $labels] shapes labels }
    write_case $name $shapes $labels [dict merge {primitive guardring} $params]
}

# the slit lies mid-way along the bottom side, through tap and contacts
proc open_bottom {shapes labels} {
    set x [expr {[lindex $::hole 2] / 2}]
    list [slit $shapes {mvpsd mvpsc} $x [lindex $::hole 1]] $labels
}

proc relabel {from to shapes labels} {
    list $shapes [lmap lab $labels { lreplace $lab 0 0 [string map [list $from $to] [lindex $lab 0]] }]
}

proc relabel_both {a b shapes labels} {
    list $shapes [lmap lab $labels { lreplace $lab 0 0 [string map [list $a $b $b $a] [lindex $lab 0]] }]
}

proc no_left_contacts {shapes labels} {
    set x1 [lindex $::hole 0]
    set kept [lmap s $shapes {
        if {[lindex $s 0] eq "mvpsc" && [lindex $s 3] <= $x1} { continue }
        set s
    }]
    list $kept $labels
}

ring_case rings_ptap_pass   ptap VSS {}  {ring ptap net VSS}
ring_case rings_ptap_gap    ptap VSS {}  {ring ptap net VSS} open_bottom
ring_case rings_wrong_net   ptap VSS {}  {ring ptap net VSS} {relabel VSS VDDA}
ring_case rings_left_open   ptap VSS {}  {ring ptap net VSS} no_left_contacts
ring_case rings_ntap_pass   ntap VDDA {} {ring ntap net VDDA}
ring_case rings_dnw_pass    dnw  S S     {ring dnw net S nwell_net S}
ring_case rings_dnw_rail    dnw  S VDDA  {ring dnw net S nwell_net VDDA}
ring_case rings_dnw_on_x    dnw  S X     {ring dnw net S nwell_net X}

# ---- Pseudo-resistor cases ----------------------------------------------------------------

set pseudores {cell pseudores_case kit sky130A w 1 l 2 count 4 dummies 1 ring_width 0.41}

proc pseudores_case {name {change {}}} {
    set draw   [wlk::pseudores_draw $::pseudores]
    set shapes [dict get $draw shapes]
    set labels [point_labels [dict get $draw labels]]
    if {$change ne {}} { lassign [{*}$change $shapes $labels] shapes labels }
    write_case $name $shapes $labels {primitive pseudores}
}

# the outer ring's bottom side cut mid-way, through tap and contacts
proc open_outer_bottom {shapes labels} {
    lassign [wlk::shapes_bbox $shapes mvpsd] x1 y1 x2
    set inner [wlk::shapes_bbox $shapes mvnsd]
    list [slit $shapes {mvpsd mvpsc} [expr {($x1 + $x2) / 2}] [lindex $inner 1]] $labels
}

pseudores_case pseudores_pass
pseudores_case pseudores_rings_swapped {relabel_both WELL VSS}
pseudores_case pseudores_outer_open open_outer_bottom

# ---- Tap stripe cases ------------------------------------------------------------------------

# Two rows of fingers too wide for the ring alone take a tap stripe
# between them: a pfet pair in an n-tap ring, an nfet pair in a dnw ring
# and a pfet mirror.
set stripe_pair {
    cell stripe_case kit sky130A type pfet w 19 l 1 nf 2 pattern abba_baab dummies 1
    ring ntap ring_width 0.41 net VDDA
}
set stripe_dnw {
    cell stripe_case kit sky130A type nfet w 14.605 l 3.635 nf 12 pattern abba_baab dummies 1
    ring dnw ring_width 1.875 net S nwell_net VDDA
}
set stripe_mirror {
    cell stripe_case kit sky130A type pfet w 19.085 l 3.78 cas_w 19.085 cas_l 1.965 ratio {4 12}
    dummies 1 ring ntap ring_width 1.77 net VDDA
}

proc stripe_case {name primitive params case_params {change {}}} {
    set draw   [wlk::${primitive}_draw $params]
    set shapes [dict get $draw shapes]
    set labels [point_labels [dict get $draw labels]]
    if {$change ne {}} { lassign [{*}$change $shapes $labels] shapes labels }
    write_case $name $shapes $labels $case_params
}

# The one stripe of an n-tap drawing: the tap rectangle clear of every
# edge of the tap's bounding box, its contact, and the li across the hole.
proc the_stripe {shapes} {
    lassign [wlk::shapes_bbox $shapes mvnsd] bx1 by1 bx2 by2
    set found {}
    foreach s $shapes {
        lassign $s layer x1 y1 x2 y2
        if {$layer eq "mvnsd" && $x1 > $bx1 && $y1 > $by1 && $x2 < $bx2 && $y2 < $by2} { lappend found $s }
    }
    if {[llength $found] != 1} { error "[llength $found] tap stripes where one is drawn" }
    set tap [lindex $found 0]
    lassign $tap - tx1 ty1 tx2 ty2

    set ct {}
    foreach s $shapes {
        lassign $s layer x1 y1 x2 y2
        if {$layer eq "mvnsc" && $x1 > $tx1 && $x2 < $tx2 && $y1 > $ty1 && $y2 < $ty2} { set ct $s }
    }
    if {$ct eq {}} { error "no contact on the tap stripe" }
    lassign $ct - - cy1 - cy2

    set li {}
    foreach s $shapes {
        lassign $s layer x1 y1 x2 y2
        if {$layer eq "li" && $y1 == $cy1 && $y2 == $cy2 && $x1 < $tx1 && $x2 > $tx2} { set li $s }
    }
    if {$li eq {}} { error "no li across the tap stripe" }
    return [list $tap $ct $li]
}

proc replace_shape {shapes old args} {
    set i [lsearch -exact $shapes $old]
    if {$i < 0} { error "no shape $old" }
    return [lreplace $shapes $i $i {*}$args]
}

# the stripe's contact taken away, or cut down to one contact square
proc stripe_bare {shapes labels} {
    lassign [the_stripe $shapes] - ct
    list [replace_shape $shapes $ct] $labels
}

proc stripe_one_contact {shapes labels} {
    lassign [the_stripe $shapes] - ct
    lassign $ct layer x1 y1 x2 y2
    set c  [wlk::rule ct]
    set xc [expr {($x1 + $x2 - $c) / 2}]
    list [replace_shape $shapes $ct [list $layer $xc $y1 [expr {$xc + $c}] $y2]] $labels
}

# The stripe's li cut back to the tap at its left end only, or at both
# ends with a label of the given net on what is left.
proc stripe_one_end {shapes labels} {
    lassign [the_stripe $shapes] tap - li
    lassign $li layer x1 y1 x2 y2
    list [replace_shape $shapes $li [list li [lindex $tap 1] $y1 $x2 $y2]] $labels
}

proc stripe_apart {net shapes labels} {
    lassign [the_stripe $shapes] tap - li
    lassign $li layer x1 y1 x2 y2
    set tx1 [lindex $tap 1]
    set tx2 [lindex $tap 3]
    lappend labels [list $net li [expr {($tx1 + $tx2) / 2}] [expr {($y1 + $y2) / 2}]]
    list [replace_shape $shapes $li [list li $tx1 $y1 $tx2 $y2]] $labels
}

# the stripe drawn as p-tap in the n-tap ring
proc stripe_p_tap {shapes labels} {
    lassign [the_stripe $shapes] tap ct
    set shapes [replace_shape $shapes $tap [lreplace $tap 0 0 mvpsd]]
    list [replace_shape $shapes $ct [lreplace $ct 0 0 mvpsc]] $labels
}

set stripe_params {primitive pair ring ntap net VDDA}

stripe_case stripe_pass        pair   $stripe_pair   $stripe_params
stripe_case stripe_dnw         pair   $stripe_dnw    {primitive pair ring dnw net S nwell_net VDDA}
stripe_case stripe_mirror      mirror $stripe_mirror {primitive mirror ring ntap net VDDA}

# one contact square and one li join are enough
stripe_case stripe_one_contact pair   $stripe_pair   $stripe_params stripe_one_contact
stripe_case stripe_one_end     pair   $stripe_pair   $stripe_params stripe_one_end

# no contact, cut from the ring with a label of VSS or VDDA, or p-tap
stripe_case stripe_bare        pair   $stripe_pair   $stripe_params stripe_bare
stripe_case stripe_other_net   pair   $stripe_pair   $stripe_params {stripe_apart VSS}
stripe_case stripe_apart       pair   $stripe_pair   $stripe_params {stripe_apart VDDA}
stripe_case stripe_p_tap       pair   $stripe_pair   $stripe_params stripe_p_tap

# ---- Preamp cases ----------------------------------------------------------------------------

set preamp {
    cell preamp_drawn kit sky130A ibias 5e-07 i_pair 5e-07 i_second 3e-06
    in_w 12.5 in_l 4 in_nf 12 load_w 8 load_l 20 load_nf 2 m6_w 2.455 m6_l 2 m6_nf 2
    mirror_w 4 mirror_l 8 mirror_cas_l 1.5 mirror_units {2 4 12}
    cap_unit_w 20.45 cap_unit_l 20.45 cap_grid {4 4}
}

# The parts are written with the library's writer into build/cases, for
# the schematics that the block checks read, and each gets a parameter
# file beside the cases'.
wlk::set_build_dir $out
set built {}
dict for {name part} [wlk::preamp_parts $preamp] {
    dict set built $name [wlk::build_cell [dict get $part primitive] [dict remove $part primitive]]
    set fh [open [file join $out params $name.dict] w]
    dict for {key value} $part {
        puts $fh [format "%-10s %s" $key [expr {[llength $value] > 1 ? "{$value}" : $value}]]
    }
    close $fh
}
set preamp_draw [wlk::preamp_draw $preamp $built]

proc preamp_spice {name} {
    set instances [lmap inst [wlk::preamp_instances $::preamp] {
        lassign $inst inst_name model nets
        list $inst_name $nets $model {}
    }]
    set ports [dict get $::preamp_draw ports]
    return [wlk::spice_subckt wlk::preamp $name $ports $instances [dict replace $::preamp cell $name]]
}

# the block as the library writes it, with its parts as subcells
wlk::finish_cell preamp_drawn wlk::preamp $preamp_draw [preamp_spice preamp_drawn]
set fh [open [file join $out params preamp_drawn.dict] w]
puts $fh "primitive preamp\ncell      preamp_drawn"
close $fh
puts "case   preamp_drawn"

# Places of the parts in the block's drawing, by cell.
set preamp_at {}
foreach u [dict get $preamp_draw subcells] {
    lassign $u cell - x y
    dict set preamp_at $cell [list $x $y]
}

# Shapes of a part as placed in the block, after the change given for
# it, which receives the part's own drawing.
proc placed_part {cell {change {}}} {
    set part   [dict get [wlk::preamp_parts $::preamp] $cell]
    set shapes [dict get [wlk::[dict get $part primitive]_draw [dict remove $part primitive]] shapes]
    lassign [wlk::shapes_bbox $shapes] x0 y0
    if {$change ne {}} { set shapes [{*}$change $shapes] }
    lassign [dict get $::preamp_at $cell] x y
    return [wlk::shapes_move $shapes [expr {$x - $x0}] [expr {$y - $y0}]]
}

# The block drawn flat, as the export flattens it: the parts' shapes
# without their labels, and the block's own labels. parts maps a cell
# to the change of its drawing, and change, if given, edits the whole.
proc preamp_case {name {parts {}} {change {}}} {
    set shapes [dict get $::preamp_draw shapes]
    foreach u [dict get $::preamp_draw subcells] {
        set cell [lindex $u 0]
        lappend shapes {*}[placed_part $cell [expr {[dict exists $parts $cell] ? [dict get $parts $cell] : {}}]]
    }
    set labels [point_labels [list {*}[dict get $::preamp_draw labels] {*}[dict get $::preamp_draw names]]]
    if {$change ne {}} { lassign [{*}$change $shapes $labels] shapes labels }
    write_case $name $shapes $labels {primitive preamp}
    set fh [open [file join $::out spice $name.spice] w]
    puts -nonewline $fh [preamp_spice $name]
    close $fh
}

# ---- Changes to the preamp

# a slit through the bottom side of a part's ring, mid-way along it
proc open_ring {tap ct shapes} {
    lassign [wlk::shapes_bbox $shapes $tap] x1 y1 x2 y2
    return [slit $shapes [list $tap $ct] [expr {($x1 + $x2) / 2}] [expr {$y1 + $::rw}]]
}

proc open_outer {shapes labels} {
    list [open_ring mvpsd mvpsc $shapes] $labels
}

# The input pair's ring loses the tail's riser and is tied instead to
# the outer ring on VSS by a metal1 bar from its left side.
proc pair_ring_on_vss {shapes labels} {
    set built $::built
    set at    $::preamp_at
    lassign [wlk::centre [wlk::preamp_pin $built $at pair_in_preamp S]] xt yt
    foreach s [wlk::stack_m4 $xt $yt] {
        set i [lsearch -exact $shapes $s]
        if {$i < 0} { error "no tail riser shape $s" }
        set shapes [lreplace $shapes $i $i]
    }
    lassign [dict get [wlk::preamp_ring_lines $built $at pair_in_preamp S] left] lx1 ly1 lx2 ly2
    set x0  [lindex [wlk::shapes_bbox $shapes] 0]
    set bar [wlk::to_iu 1]
    set yb  [expr {($ly1 + $ly2 - $bar) / 2}]
    lappend shapes [list metal1 $x0 $yb $lx2 [expr {$yb + $bar}]]
    list $shapes $labels
}

# Metal5 taken away over a box: each metal5 shape that meets it is
# replaced by the pieces around it.
proc bare_metal5 {box shapes labels} {
    lassign $box cx1 cy1 cx2 cy2
    set kept {}
    foreach s $shapes {
        lassign $s layer x1 y1 x2 y2
        if {$layer ne "metal5" || $x2 <= $cx1 || $cx2 <= $x1 || $y2 <= $cy1 || $cy2 <= $y1} {
            lappend kept $s
            continue
        }
        if {$y1 < $cy1} { lappend kept [list metal5 $x1 $y1 $x2 $cy1] }
        if {$cy2 < $y2} { lappend kept [list metal5 $x1 $cy2 $x2 $y2] }
        set ya [expr {max($y1, $cy1)}]
        set yb [expr {min($y2, $cy2)}]
        if {$x1 < $cx1} { lappend kept [list metal5 $x1 $ya $cx1 $yb] }
        if {$cx2 < $x2} { lappend kept [list metal5 $cx2 $ya $x2 $yb] }
    }
    list $kept $labels
}

proc move_finger {gate_layer k dx shapes} {
    return [shift_gate $shapes $gate_layer $k $dx]
}

# ---- Preamp cases

preamp_case preamp_pass
preamp_case preamp_outer_open {} open_outer
preamp_case preamp_pair_open [dict create pair_in_preamp {open_ring mvnsd mvnsc}]
preamp_case preamp_pair_on_vss {} pair_ring_on_vss

# a strip one grid step wide bare inside the right edge of the capm box,
# and one just outside it
lassign [wlk::shapes_bbox [placed_part caparray_preamp] mimcap] cx1 cy1 cx2 cy2
preamp_case preamp_capm_bare {} [list bare_metal5 [list [expr {$cx2 - 1}] $cy1 $cx2 $cy2]]
preamp_case preamp_capm_edge {} [list bare_metal5 [list $cx2 $cy1 [expr {$cx2 + 1}] $cy2]]

# Gates of the load from the left: dummy, A, B, B, A, dummy; moving one
# A finger by dx puts the load dx/4 from its common point. The input
# pair has 12 fingers of each device, so one finger moved by dx puts it
# dx/24 away. The worst part is the load in the first case and the pair
# in the second.
preamp_case preamp_centroid_load [dict create \
    pair_load_preamp {move_finger mvnmos 1 2} pair_in_preamp {move_finger mvpmos 2 4}]
preamp_case preamp_centroid_pair [dict create \
    pair_load_preamp {move_finger mvnmos 1 1} pair_in_preamp {move_finger mvpmos 2 8}]
preamp_case preamp_centroid_20nm [dict create pair_load_preamp {move_finger mvnmos 1 4}]

# ---- Filter cases ----------------------------------------------------------------------------

set filter {
    cell filter_drawn kit sky130A f3db_target 146.0 ibias 1e-08 stage_current 3.333e-09
    ratio {1 3} nmos_units {12 4 4 4} pmos_units {4 4 4} mirror_w 4 mirror_l 8 mirror_cas_l 1.5
    stage_nfet_w 4 stage_nfet_l 4 stage_pfet_w 4 stage_pfet_l 4 cap_unit_w 20.82 cap_unit_l 20.82
    cap_units 16 load 1e-12 sigma_fall 0.0213 sigma_rise 0.0514
}

# Writes a part with the library's writer into build/cases, with its
# parameter file, and returns what the writer returns.
proc write_part {part} {
    set name [dict get $part cell]
    set fh [open [file join $::out params $name.dict] w]
    dict for {key value} $part {
        puts $fh [format "%-10s %s" $key [expr {[llength $value] > 1 ? "{$value}" : $value}]]
    }
    close $fh
    return [wlk::build_cell [dict get $part primitive] [dict remove $part primitive]]
}

# A variant of the filter: its parameters, its parts by the filter's
# cell names, its drawing, and the names under which its parts are
# written where they differ from the filter's.
proc filter_variant {params {renamed {}}} {
    set parts [wlk::filter_parts $params]
    set built {}
    dict for {cell part} $parts {
        if {[dict exists $renamed $cell]} { dict set part cell [dict get $renamed $cell] }
        dict set built $cell [write_part $part]
    }
    return [dict create params $params parts $parts renamed $renamed \
                        draw [wlk::filter_draw $params $built]]
}

proc filter_spice {variant name} {
    set instances [lmap inst [wlk::filter_instances [dict get $variant params]] {
        lassign $inst inst_name nets model props
        if {[dict exists $variant renamed $model]} { set model [dict get $variant renamed $model] }
        list $inst_name $nets $model $props
    }]
    return [wlk::spice_subckt wlk::filter $name [dict get $variant draw ports] $instances \
                [dict replace [dict get $variant params] cell $name]]
}

set filter_main [filter_variant $filter]

# the block as the library writes it, with its parts as subcells
wlk::finish_cell filter_drawn wlk::filter [dict get $filter_main draw] [filter_spice $filter_main filter_drawn]
set fh [open [file join $out params filter_drawn.dict] w]
puts $fh "primitive filter\ncell      filter_drawn"
close $fh
puts "case   filter_drawn"

# The block drawn flat: each placed part's shapes after the change given
# for its instance, which receives the part's parameters and drawing,
# and the block's own labels. change, if given, edits the whole.
proc filter_case {name {parts {}} {change {}} {variant {}}} {
    if {$variant eq {}} { set variant $::filter_main }
    set draw   [dict get $variant draw]
    set shapes [dict get $draw shapes]
    foreach u [dict get $draw subcells] {
        lassign $u cell inst x y
        set part   [dict get $variant parts $cell]
        set params [dict remove $part primitive]
        set own    [dict get [wlk::[dict get $part primitive]_draw $params] shapes]
        lassign [wlk::shapes_bbox $own] x0 y0
        if {[dict exists $parts $inst]} { set own [{*}[dict get $parts $inst] $params $own] }
        lappend shapes {*}[wlk::shapes_move $own [expr {$x - $x0}] [expr {$y - $y0}]]
    }
    set labels [point_labels [list {*}[dict get $draw labels] {*}[dict get $draw names]]]
    if {$change ne {}} { lassign [{*}$change $shapes $labels] shapes labels }
    write_case $name $shapes $labels {primitive filter}
    set fh [open [file join $::out spice $name.spice] w]
    puts -nonewline $fh [filter_spice $variant $name]
    close $fh
}

# ---- Changes to the filter's parts

# Boxes of a stage's NMOS island and of the x at which the PMOS island
# begins, in the stage's own drawing.
proc stage_split {params} {
    set nd [wlk::rowcell_draw [lindex [wlk::stage_islands $params] 0]]
    lassign [wlk::shapes_bbox [dict get $nd shapes]] - - nx2
    set gap [expr {$wlk::stage_gap_nm / $wlk::rule_nm(grid)}]
    return [list [wlk::shapes_bbox [dict get $nd shapes] metal1] [expr {$nx2 + $gap / 2}]]
}

# The stage's source tied to its VSS rail by a metal1 bar down from the
# left side of its dnw ring and a via stack onto the rail.
proc source_on_vss {params shapes} {
    lassign [stage_split $params] m1
    lassign $m1 mx1 my1
    lassign [wlk::shapes_bbox $shapes] - sy1
    set yr  [expr {$sy1 + $wlk::stage_rail_nm / $wlk::rule_nm(grid) / 2}]
    set pad [expr {[wlk::rule via1] + 2 * [wlk::rule via1_enc1]}]
    lappend shapes [list metal1 $mx1 [expr {$yr - $pad / 2}] [expr {$mx1 + $pad}] [expr {$my1 + $pad}]]
    lappend shapes {*}[wlk::stack_down [expr {$mx1 + $pad / 2}] $yr]
    return $shapes
}

# The n-tap loop of one island, tap and contacts, left of the split
# (the dnw ring's) or right of it (the PMOS ring): taken away, or moved
# down until its top lies 0.5 um below the stage's rail.
proc move_ntap {side how params shapes} {
    lassign [stage_split $params] - split
    set out  {}
    set loop {}
    foreach s $shapes {
        lassign $s layer x1 y1 x2 y2
        if {$layer in {mvnsd mvnsc} && ($side eq "left" ? $x2 < $split : $x1 > $split)} {
            lappend loop $s
        } else {
            lappend out $s
        }
    }
    if {$how eq "away"} { return $out }
    lassign [wlk::shapes_bbox $shapes] - sy1
    lassign [wlk::shapes_bbox $loop] - - - ly2
    return [list {*}$out {*}[wlk::shapes_move $loop 0 [expr {$sy1 - [wlk::to_iu 0.5] - $ly2}]]]
}

proc drop_label {net shapes labels} {
    list $shapes [lsearch -all -inline -not -exact -index 0 $labels $net]
}

# a change of a drawing with labels, applied to a part's shapes alone
proc part_change {change params shapes} {
    lindex [{*}$change $shapes {}] 0
}

# ---- Filter cases

filter_case filter_pass

# The source of XS2 or of XS4, alike fall stages, on VSS with its name
# dropped, so that the stage on a wrong net comes before and after its
# alike in the schematic.
filter_case filter_xs2_on_vss [dict create xs2 source_on_vss] {drop_label s2}
filter_case filter_xs4_on_vss [dict create xs4 source_on_vss] {drop_label s4}

# XS3's PMOS n-tap loop moved down off its row, into the channel
filter_case filter_finger_out [dict create xs3 {move_ntap right down}]

# XS4's dnw ring without its n-tap loop
filter_case filter_ring_missing [dict create xs4 {move_ntap left away}]

# The mirrors at a finger width that folds them into two rows with a tap
# stripe between, written under names of their own; then the PMOS
# mirror's stripe without its contact.
set filter_wide [filter_variant [dict replace $filter mirror_w 19.085] \
                     {mirror_n_filter mirror_n_wide mirror_p_filter mirror_p_wide}]
filter_case filter_stripes {} {} $filter_wide
filter_case filter_stripe_bare [dict create xp {part_change stripe_bare}] {} $filter_wide

puts "cases written"
quit -noprompt
