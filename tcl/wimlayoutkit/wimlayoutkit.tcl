# ----------------------------------------------------------------------
# wimlayoutkit.tcl  Magic layout primitives for SKY130 5 V analog
# ----------------------------------------------------------------------

namespace eval wlk {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules geom params spice cellio mosrow guardring rowcell pair mirror caparray stage pseudores block filter preamp} {
    source [file join $wlk::home $part.tcl]
}

package provide wimlayoutkit 0.1
