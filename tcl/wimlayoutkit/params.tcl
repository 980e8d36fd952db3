# ----------------------------------------------------------------------
# params.tcl  Parameter dict checks shared by every primitive
# ----------------------------------------------------------------------
# A spec is a list of {key kind ?argument?}. Kinds:
#   cell      cell name, lower-case letters, digits and underscores
#   kit       a process kit under $PDK_ROOT that this library draws for
#   net       net name, a letter then letters, digits or underscores
#   nets      a list of one or more such net names
#   enum      one of the listed words
#   length    um on the 5 nm grid, within {min max}
#   count     integer within {min max}
#   number    real number within {min max}, such as a current in A
#   counts    a list of one or more such integers
#   box       four um values on the grid, x1 y1 x2 y2 with x1 < x2, y1 < y2

namespace eval wlk {
    variable kits {sky130A}
}

# A parameter file as a dict, comment lines dropped and its primitive
# kept; a file that is not a dict is an error.
proc wlk::read_params {path} {
    set fh [open $path r]
    set lines [split [read $fh] \n]
    close $fh
    set text {}
    foreach line $lines {
        if {![regexp {^\s*#} $line]} { append text $line \n }
    }
    if {[catch {dict size $text}]} {
        error "$path: not a parameter dict"
    }
    return $text
}

proc wlk::bad {who key value why} {
    error "$who: key '$key' value '$value' $why" {} [list WLK PARAM $key]
}

proc wlk::check_params {who spec params} {
    if {[catch {dict size $params}]} {
        error "$who: the parameters are not a dict: '$params'" {} {WLK PARAM {}}
    }
    set known {}
    foreach item $spec { lappend known [lindex $item 0] }
    dict for {key value} $params {
        if {$key ni $known} {
            wlk::bad $who $key $value "is an unknown key (known: [join $known {, }])"
        }
    }
    foreach item $spec {
        lassign $item key kind arg
        if {![dict exists $params $key]} {
            error "$who: missing key '$key'" {} [list WLK PARAM $key]
        }
        wlk::check_value $who $key [dict get $params $key] $kind $arg
    }
}

proc wlk::check_value {who key value kind arg} {
    switch -- $kind {
        cell {
            if {![regexp {^[a-z][a-z0-9_]*$} $value]} {
                wlk::bad $who $key $value "is not a cell name (a-z, 0-9, _)"
            }
        }
        kit {
            variable kits
            if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) $value]]} {
                wlk::bad $who $key $value "is not a kit under PDK_ROOT"
            }
            if {$value ni $kits} {
                wlk::bad $who $key $value "is a kit this library does not draw for (only [join $kits {, }])"
            }
        }
        net {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                wlk::bad $who $key $value "is not a net name"
            }
        }
        nets {
            if {[catch {llength $value} n] || $n == 0} {
                wlk::bad $who $key $value "is not a list of net names"
            }
            foreach v $value {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $v]} {
                    wlk::bad $who $key $value "holds '$v', not a net name"
                }
            }
        }
        enum {
            if {$value ni $arg} {
                wlk::bad $who $key $value "is not one of [join $arg {, }]"
            }
        }
        length {
            if {![string is double -strict $value]} {
                wlk::bad $who $key $value "is not a number"
            }
            if {![wlk::on_grid $value]} {
                wlk::bad $who $key $value "is off the $wlk::rule_nm(grid) nm grid"
            }
            lassign $arg lo hi
            if {$value < $lo || $value > $hi} {
                wlk::bad $who $key $value "is outside $lo to $hi um"
            }
        }
        count {
            if {![regexp {^(0|-?[1-9][0-9]*)$} $value]} {
                wlk::bad $who $key $value "is not a whole number"
            }
            lassign $arg lo hi
            if {$value < $lo || $value > $hi} {
                wlk::bad $who $key $value "is outside $lo to $hi"
            }
        }
        number {
            if {![string is double -strict $value]} {
                wlk::bad $who $key $value "is not a number"
            }
            lassign $arg lo hi
            if {$value < $lo || $value > $hi} {
                wlk::bad $who $key $value "is outside $lo to $hi"
            }
        }
        counts {
            if {[catch {llength $value} n] || $n == 0} {
                wlk::bad $who $key $value "is not a list of whole numbers"
            }
            foreach v $value { wlk::check_value $who $key $v count $arg }
        }
        box {
            if {[llength $value] != 4} {
                wlk::bad $who $key $value "is not four numbers x1 y1 x2 y2"
            }
            foreach v $value {
                if {![string is double -strict $v]} {
                    wlk::bad $who $key $value "holds '$v', not a number"
                }
                if {![wlk::on_grid $v]} {
                    wlk::bad $who $key $value "holds $v, off the $wlk::rule_nm(grid) nm grid"
                }
            }
            lassign $value x1 y1 x2 y2
            if {$x1 >= $x2 || $y1 >= $y2} {
                wlk::bad $who $key $value "is not a box with x1 < x2 and y1 < y2"
            }
        }
        default { error "$who: no parameter kind '$kind' for key '$key'" }
    }
}
