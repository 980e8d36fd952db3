# ----------------------------------------------------------------------
# preamp.test  The preamp: its parts, refusals and SPICE view
# ----------------------------------------------------------------------

source [file join $root tests helpers.tcl]

proc preamp_dict {args} {
    set text [wlk::read_params [file join $::root params ecg_preamp.dict]]
    return [dict merge [dict remove $text primitive] $args]
}

# ---- Parts ---------------------------------------------------------------------------------

test preamp-parts {five parts, the capacitor's bottom plate on OUT} -body {
    set parts [wlk::preamp_parts [preamp_dict]]
    list [lsort [dict keys $parts]] [dict get $parts caparray_preamp bottom] \
         [dict get $parts pair_in_preamp net] [dict get $parts mirror_p_preamp ratio]
} -result {{caparray_preamp mirror_p_preamp pair_in_preamp pair_load_preamp pair_m6_preamp} OUT S {2 4 12}}

# ---- Refused parameter dicts ---------------------------------------------------------------

foreach {name key value} {
    units-two       mirror_units {2 4}
    units-odd       mirror_units {2 3 12}
    pair-current    i_pair       0.6e-6
    second-current  i_second     2e-6
    in-odd-fingers  in_nf        5
    cap-off-grid    cap_unit_w   20.452
    grid-one        cap_grid     4
    kit-nokit       kit          nokit
    unknown-key     colour       blue
} {
    test preamp-refuses-$name "refused: $key $value, no file of the preamp or a part" -body {
        refused preamp [preamp_dict $key $value] $key [lindex $value 0]
    } -result ok
}

test preamp-refuses-missing-key {a missing key is refused} -body {
    refused preamp [dict remove [preamp_dict] m6_l] m6_l {}
} -result ok

# ---- SPICE view ------------------------------------------------------------------------------

test preamp-writes-parts-and-cell {the parts and the preamp are drawn, with its SPICE view and LEF} -body {
    set dir [fresh_build preamp]
    wlk::preamp [preamp_dict]
    list [lsort [lmap f [glob -directory [file join $dir mag] *.mag] { file rootname [file tail $f] }]] \
         [file exists [file join $dir spice ecg_preamp.spice]] [file exists [file join $dir lef ecg_preamp.lef]]
} -result {{caparray_preamp ecg_preamp mirror_p_preamp pair_in_preamp pair_load_preamp pair_m6_preamp} 1 1}

test preamp-spice-view {one instance of each part, the ports in order, no m=} -body {
    set dir [fresh_build preampspice]
    wlk::preamp [preamp_dict]
    set lines [split [string trim [file_text [file join $dir spice ecg_preamp.spice]]] \n]
    list [lsearch -inline -regexp $lines {^\.subckt}] [lsearch -all -inline -regexp $lines {^X}] \
         [lsearch -all -regexp $lines {(?i)\sm=}]
} -result {{.subckt ecg_preamp VDDA VSS INP INN OUT IBIAS} {{XM IBIAS tail OUT VDDA mirror_p_preamp} {XI dm INN n1 INP tail pair_in_preamp} {XL dm dm n1 dm VSS VSS pair_load_preamp} {XS OUT n1 OUT n1 VSS VSS pair_m6_preamp} {XC n1 OUT VSS caparray_preamp}} {}}

# the parts' own ports line up with the nets the preamp gives them
test preamp-part-ports {each part's subcircuit has as many ports as its instance nets} -body {
    set dir [fresh_build preampports]
    wlk::preamp [preamp_dict]
    set out {}
    foreach inst [wlk::preamp_instances [preamp_dict]] {
        lassign $inst name model nets
        set head [lsearch -inline -regexp [split [file_text [file join $dir spice $model.spice]] \n] {^\.subckt}]
        if {[llength $head] - 2 != [llength $nets]} { lappend out "$model [lrange $head 2 end]" }
    }
    set out
} -result {}

# ---- Layout ----------------------------------------------------------------------------------

proc preamp_built {tag} {
    fresh_build $tag
    return [wlk::preamp [preamp_dict]]
}

test preamp-pin-edges {inputs and IBIAS at the left edge, OUT at the right, supplies at the bottom} -body {
    set out [preamp_built preampedges]
    lassign [dict get $out bbox] - - bx2 -
    set edges {}
    foreach net {INP INN IBIAS OUT VDDA VSS} {
        lassign [dict get $out pins $net] layer x1 y1 x2 y2
        lappend edges $net $layer [expr {$x1 == 0 ? "left" : $x2 == $bx2 ? "right" : $y1 == 0 ? "bottom" : "inside"}]
    }
    set edges
} -result {INP metal3 left INN metal3 left IBIAS metal3 left OUT metal3 right VDDA metal3 bottom VSS metal3 bottom}

# Each input's wire is the metal3 shape under its pin label.
test preamp-inputs-symmetric {INP and INN run on metal3 wires of one length and width, one via2 each} -body {
    fresh_build preampinputs
    set built {}
    dict for {name part} [wlk::preamp_parts [preamp_dict]] {
        dict set built $name [wlk::build_cell [dict get $part primitive] [dict remove $part primitive]]
    }
    set draw [wlk::preamp_draw [preamp_dict] $built]
    set out {}
    foreach net {INP INN} {
        set lab [lsearch -inline -index 0 [dict get $draw labels] $net]
        lassign $lab - - lx1 ly1 lx2 ly2
        foreach s [dict get $draw shapes] {
            lassign $s layer x1 y1 x2 y2
            if {$layer eq "metal3" && $x1 == $lx1 && $y1 == $ly1 && $y2 == $ly2} {
                set vias [llength [lmap v [dict get $draw shapes] {
                    lassign $v vl vx1 vy1 vx2 vy2
                    if {$vl ne "via2" || $vy1 < $y1 || $vy2 > $y2 || $vx1 < $x1 || $vx2 > $x2} continue
                    set v
                }]]
                lappend out [expr {$x2 - $x1}] [expr {$y2 - $y1}] $vias
            }
        }
    }
    list [expr {[lrange $out 0 2] eq [lrange $out 3 5]}] [llength $out]
} -result {1 6}

test preamp-area-within-row {the preamp's bounding box lies within the 50 000 um2 row} -body {
    set out [preamp_built preamparea]
    lassign [dict get $out bbox] x1 y1 x2 y2
    expr {($x2 - $x1) * ($y2 - $y1) <= 50000}
} -result 1

test preamp-floor-plan-refused {a second stage too wide for the floor plan is refused, no preamp cell written} -body {
    set dir [fresh_build preampfloor]
    set code [catch {wlk::preamp [preamp_dict m6_nf 64]} msg]
    list $code [string match "wlk::preamp: the mirror's outputs stand under M6*" $msg] \
         [file exists [file join $dir mag ecg_preamp.mag]] [file exists [file join $dir lef ecg_preamp.lef]]
} -result {1 1 0 0}
