# ----------------------------------------------------------------------
# guardring.tcl  Tap rings: ptap, ntap, and deep n-well with p-tap
# ----------------------------------------------------------------------

namespace eval wlk {}

# ---- Tap loop ------------------------------------------------------------------

# Metal1 of a ring overhangs its contact line by this much on each side,
# wide enough to take a via1 pad from a net tied to the ring.
proc wlk::ring_m1_enc {} {
    return [expr {([wlk::rule via1] + 2 * [wlk::rule via1_enc1] - [wlk::rule ct]) / 2}]
}

# Width of a ring's metal1: one band over both loops of a dnw ring on
# one net, else the line over the contacts.
proc wlk::ring_m1_width {ring width one_net} {
    set line [expr {[wlk::rule ct] + 2 * [wlk::ring_m1_enc]}]
    if {$ring eq "dnw" && $one_net} {
        return [expr {$width + [wlk::rule mvpdiff_ptap] + $line}]
    }
    return $line
}

# Inner box of the contact line of a tap loop of the given width around
# a hole; the contacts stand outside it, as wide as a contact.
proc wlk::tap_line {hole width} {
    return [wlk::grow $hole [expr {($width - [wlk::rule ct]) / 2}]]
}

# One contacted tap loop of the given width around a hole: tap, contacts,
# li, mcon and a metal1 loop over the contact line. Returns a dict with
# shapes, m1 (the metal1 loop as {hole width}) and outer (the tap's box).
proc wlk::tap_loop {tap ct hole width} {
    set c      [wlk::rule ct]
    set corner [expr {$c + [wlk::rule mcon_sp] + 4}]
    set m1e    [wlk::ring_m1_enc]
    set line   [wlk::tap_line $hole $width]

    set shapes [wlk::loop $tap $hole $width]
    lappend shapes {*}[wlk::loop_contacts $ct $line $c $corner]
    lappend shapes {*}[wlk::loop li $line $c]
    lappend shapes {*}[wlk::loop_contacts mcon $line $c $corner]
    set m1_hole [wlk::grow $line [expr {-$m1e}]]
    set m1_w    [expr {$c + 2 * $m1e}]
    lappend shapes {*}[wlk::loop metal1 $m1_hole $m1_w]
    return [dict create shapes $shapes m1 [list $m1_hole $m1_w] \
                        outer [wlk::grow $hole $width]]
}

# Label box on the bottom side of a metal1 loop.
proc wlk::loop_label {net m1} {
    lassign $m1 hole w
    lassign $hole x1 y1 x2 y2
    return [list $net metal1 $x1 [expr {$y1 - $w}] $x2 $y1]
}

# ---- Ring drawing --------------------------------------------------------------

# Ring of the given type around a hole (internal units). Returns a dict:
#   shapes, labels    paint and port labels
#   outer             bounding box of every ring layer, wells included
#   m1                {net {hole width}} per metal1 loop, for the caller's ties
# For dnw, net is the isolated p-well's tap and nwell_net the deep n-well
# with its n-well ring; the two may be one net.
proc wlk::ring_draw {type hole width net {nwell_net {}}} {
    switch -- $type {
        ptap {
            set t [wlk::tap_loop mvpsd mvpsc $hole $width]
            set shapes [dict get $t shapes]
            set outer  [dict get $t outer]
            set m1     [list $net [dict get $t m1]]
        }
        ntap {
            set t [wlk::tap_loop mvnsd mvnsc $hole $width]
            set outer  [wlk::grow [dict get $t outer] [wlk::rule nwell_ntap_enc]]
            set shapes [list [wlk::shape nwell {*}$outer] {*}[dict get $t shapes]]
            set m1     [list $net [dict get $t m1]]
        }
        dnw {
            # n-tap at diff/tap.20 from the p-tap; the n-well ring takes
            # whichever is wider, that n-tap or the deep n-well overlaps
            set p   [wlk::tap_loop mvpsd mvpsc $hole $width]
            set po  [dict get $p outer]
            set wh  [wlk::grow $po [wlk::rule ptap_nwell]]
            set nh  [wlk::grow $po [wlk::rule mvpdiff_ptap]]
            set n   [wlk::tap_loop mvnsd mvnsc $nh $width]
            set ww  [expr {max([wlk::rule dnw_nwell_in] + [wlk::rule dnw_nwell_out],
                               [wlk::rule mvpdiff_ptap] - [wlk::rule ptap_nwell]
                               + $width + [wlk::rule nwell_ntap_enc])}]
            set outer  [wlk::grow $wh $ww]
            set shapes [list [wlk::shape dnwell {*}[wlk::grow $outer [expr {-[wlk::rule dnw_nwell_out]}]]]]
            lappend shapes {*}[wlk::loop nwell $wh $ww]
            lappend shapes {*}[dict get $p shapes] {*}[dict get $n shapes]
            if {$net eq $nwell_net} {
                # one net: a single metal1 band over both loops
                set ph   [lindex [dict get $p m1] 0]
                set band [wlk::ring_m1_width dnw $width 1]
                lappend shapes {*}[wlk::loop metal1 $ph $band]
                set m1 [list $net [list $ph $band]]
            } else {
                set m1 [list $net [dict get $p m1] $nwell_net [dict get $n m1]]
            }
        }
        default { error "wlk: no ring type '$type'" }
    }
    set labels {}
    foreach {n loop} $m1 { lappend labels [wlk::loop_label $n $loop] }
    return [dict create shapes $shapes labels $labels outer $outer m1 $m1]
}

# ---- Primitive -----------------------------------------------------------------

proc wlk::guardring_check {params} {
    set spec {
        {cell  cell}
        {kit   kit}
        {ring  enum   {ptap ntap dnw}}
        {box   box}
        {width length {0.41 2}}
        {net   net}
    }
    if {[catch {dict get $params ring} ring] == 0 && $ring eq "dnw"} {
        lappend spec {nwell_net net}
    }
    wlk::check_params wlk::guardring $spec $params
}

# wlk::guardring PARAMS: a bare ring around the inner box (um), written as
# its own cell for the ring check; it holds no device.
proc wlk::guardring {params} {
    wlk::guardring_check $params
    dict with params {}
    set hole {}
    foreach v $box { lappend hole [wlk::to_iu $v] }
    set well [expr {$ring eq "dnw" ? $nwell_net : {}}]
    set rd   [wlk::ring_draw $ring $hole [wlk::to_iu $width] $net $well]
    set ports [expr {$well ne {} && $well ne $net ? [list $net $well] : [list $net]}]
    set draw [dict create shapes [dict get $rd shapes] labels [dict get $rd labels] ports $ports]
    set spice [wlk::spice_subckt wlk::guardring $cell $ports {} $params]
    return [wlk::finish_cell $cell wlk::guardring $draw $spice]
}
