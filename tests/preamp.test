# ----------------------------------------------------------------------
# preamp.test  The preamp: its parts, refusals and SPICE view
# ----------------------------------------------------------------------

source [file join $root tests helpers.tcl]

proc preamp_dict {args} {
    set text {}
    foreach line [split [file_text [file join $::root params ecg_preamp.dict]] \n] {
        if {![regexp {^\s*#} $line]} { append text $line \n }
    }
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
