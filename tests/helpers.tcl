# ----------------------------------------------------------------------
# helpers.tcl  Shared fixtures of the Tcl tests
# ----------------------------------------------------------------------

# ---- Build folders -------------------------------------------------------------------

# Fresh empty build folder for one test; every call points wlk there.
proc fresh_build {tag} {
    set dir [file join $::root build tests $tag]
    file delete -force $dir
    file mkdir $dir
    wlk::set_build_dir $dir
    return $dir
}

# Every file under a folder, recursively.
proc files_under {dir} {
    set out {}
    foreach f [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $f]} {
            lappend out {*}[files_under $f]
        } else {
            lappend out $f
        }
    }
    return $out
}

# Files under a build folder, relative to it and sorted.
proc built_files {dir} {
    lsort [lmap f [files_under $dir] { string range $f [string length $dir] end }]
}

# Whole text of a file.
proc file_text {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# ---- Parameter dicts -----------------------------------------------------------------

proc pair_dict {args} {
    set d {
        cell       pair_test
        kit        sky130A
        type       nfet
        w          2
        l          1
        nf         2
        pattern    abba
        dummies    1
        ring       ptap
        ring_width 0.41
        net        VSS
    }
    return [dict merge $d $args]
}

proc ring_dict {args} {
    set d {
        cell  ring_test
        kit   sky130A
        ring  ptap
        box   {0 0 4 3}
        width 0.41
        net   VSS
    }
    return [dict merge $d $args]
}

# Calls a primitive that must refuse its dict. Returns the error message
# when it names the key and the value and no file was written, else a
# description of what went wrong.
proc refused {primitive params key value} {
    set dir [fresh_build refused]
    set code [catch {wlk::$primitive $params} msg]
    set written [files_under $dir]
    if {!$code} { return "accepted" }
    if {$written ne {}} { return "wrote $written" }
    if {[string first "'$key'" $msg] < 0} { return "no key '$key' in: $msg" }
    if {$value ne {} && [string first $value $msg] < 0} { return "no value '$value' in: $msg" }
    return ok
}

proc mirror_dict {args} {
    set d {
        cell       mirror_test
        kit        sky130A
        type       nfet
        w          4
        l          8
        cas_w      4
        cas_l      1.5
        ratio      {4 4 2}
        dummies    1
        ring       ptap
        ring_width 0.41
        net        VSS
    }
    return [dict merge $d $args]
}

proc caparray_dict {args} {
    set d {
        cell   caparray_test
        kit    sky130A
        w      8
        l      8
        grid   {4 2}
        groups 2
        counts {4 4}
        shield on
        net    VSS
    }
    return [dict merge $d $args]
}

proc stage_dict {args} {
    set d {
        cell       stage_test
        kit        sky130A
        form       rise
        w_n        2
        l_n        4
        w_p        2
        l_p        4
        nf         2
        dummies    1
        ring_width 0.41
    }
    return [dict merge $d $args]
}

proc pseudores_dict {args} {
    set d {
        cell       pseudores_test
        kit        sky130A
        w          1
        l          10
        count      2
        dummies    1
        ring_width 0.41
    }
    return [dict merge $d $args]
}
