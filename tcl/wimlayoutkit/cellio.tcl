# ----------------------------------------------------------------------
# cellio.tcl  Writes a primitive's .mag, .spice and .lef through Magic
# ----------------------------------------------------------------------
# The three files are written into a private folder under build/tmp and
# renamed into build/mag, build/spice and build/lef only when all three
# exist, so that a failed call leaves no partial cell.

namespace eval wlk {
    variable build_dir build

    # Magic paints a contact over its residues; layers first, contacts last.
    variable contact_types {mvndc mvpdc mvnsc mvpsc pc mcon via1 via2 via3 via4 mimcc}

    # LEF use of the filter's supply ports; every other port is a signal
    variable supply_uses {VDDA power VSS ground}
}

proc wlk::set_build_dir {dir} {
    variable build_dir
    set build_dir $dir
}

# Magic command at global level: some of its commands call back into Tcl
# by plain names, which the wlk namespace would otherwise capture.
proc wlk::mg {args} {
    return [uplevel #0 $args]
}

proc wlk::in_magic {} {
    return [expr {[info commands ::magic::tech] ne {} || [info commands ::tech] ne {}}]
}

# ---- Painting ------------------------------------------------------------------

proc wlk::paint_shapes {shapes} {
    variable contact_types
    foreach pass {layers contacts} {
        foreach s $shapes {
            lassign $s layer x1 y1 x2 y2
            set is_ct [expr {$layer in $contact_types}]
            if {($pass eq "contacts") != $is_ct} { continue }
            wlk::mg box values $x1 $y1 $x2 $y2
            wlk::mg paint $layer
        }
    }
}

# Labels {net layer x1 y1 x2 y2}; ports are numbered in the order given.
# Magic makes a port only of the one label under the box, so label boxes
# that touch are refused here.
proc wlk::paint_ports {labels ports uses} {
    foreach a $labels {
        foreach b $labels {
            if {$a eq $b} { continue }
            lassign $a na la ax1 ay1 ax2 ay2
            lassign $b nb lb bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                error "wlk: port labels $na and $nb touch"
            }
        }
    }
    foreach lab $labels {
        lassign $lab net layer x1 y1 x2 y2
        set index [lsearch -exact $ports $net]
        if {$index < 0} { error "wlk: label '$net' is not a port" }
        wlk::mg box values $x1 $y1 $x2 $y2
        wlk::mg label $net c $layer
        wlk::mg port make [expr {$index + 1}]
        wlk::mg port class inout
        wlk::mg port use [expr {[dict exists $uses $net] ? [dict get $uses $net] : "signal"}]
    }
}

# Plain labels {net layer x1 y1 x2 y2} that name inner nets, not ports.
proc wlk::paint_names {names} {
    foreach lab $names {
        lassign $lab net layer x1 y1 x2 y2
        wlk::mg box values $x1 $y1 $x2 $y2
        wlk::mg label $net c $layer
    }
}

# Instances {cell name x y} of cells already in memory, each with its
# lower-left corner at (x, y).
proc wlk::place_subcells {subcells} {
    foreach u $subcells {
        lassign $u child name x y
        if {$child ni [wlk::mg cellname list allcells]} {
            error "wlk: cell '$child' of instance '$name' is not built"
        }
        wlk::mg getcell $child child 0 0 parent $x $y
        wlk::mg identify $name
    }
}

# Drops the folder from every use line of a .mag file, so that Magic
# finds the subcells on its search path wherever the build is copied.
proc wlk::unpin_uses {path} {
    set text [wlk::read_text $path]
    regsub -all -line {^(use\s+\S+\s+\S+)\s+\S+\s*$} $text {\1} text
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# Value of an optional key of a dict, {} where it is absent.
proc wlk::optional {d key} {
    return [expr {[dict exists $d $key] ? [dict get $d $key] : {}}]
}

proc wlk::read_text {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Drops a cell from Magic's memory, so that it can be drawn again.
proc wlk::forget_cell {cell} {
    if {$cell in [wlk::mg cellname list allcells]} {
        wlk::mg load wlk_blank -silent
        wlk::mg cellname delete $cell
    }
}

# ---- Writing -------------------------------------------------------------------

# Writes CELL.mag, CELL.spice and CELL.lef; returns their final paths.
# extra may hold subcells (instances), names (plain labels) and
# obstruct (1: the LEF obstructs every layer over the shapes' box).
proc wlk::write_cell {cell who shapes labels ports port_uses spice {extra {}}} {
    variable build_dir
    if {![wlk::in_magic]} {
        error "wlk: $who must run inside Magic to write cell '$cell'"
    }
    set tmp [file normalize [file join $build_dir tmp $cell.[pid]]]
    file delete -force $tmp
    file mkdir $tmp
    set here [pwd]
    set code [catch {
        wlk::forget_cell $cell
        wlk::mg cellname create $cell
        wlk::mg load $cell -silent
        wlk::mg units internal
        wlk::mg snap internal
        wlk::place_subcells [wlk::optional $extra subcells]
        wlk::paint_shapes $shapes
        wlk::paint_ports $labels $ports $port_uses
        wlk::paint_names [wlk::optional $extra names]
        wlk::mg select top cell
        if {[wlk::optional $extra obstruct] eq "1"} {
            wlk::mg property OBS_BBOX [join [wlk::shapes_bbox $shapes] { }]
        }
        cd $tmp
        wlk::mg save $cell
        wlk::unpin_uses $cell.mag
        wlk::mg lef write $cell -hide
        set fh [open $cell.spice w]
        puts -nonewline $fh $spice
        close $fh
        wlk::mark_lef $cell.lef $who
    } msg opts]
    cd $here
    if {$code} {
        file delete -force $tmp
        return -options $opts $msg
    }
    set out {}
    foreach {ext dir} {mag mag spice spice lef lef} {
        set dest [file join $build_dir $dir]
        file mkdir $dest
        file rename -force [file join $tmp $cell.$ext] [file join $dest $cell.$ext]
        lappend out [file join $dest $cell.$ext]
    }
    file delete -force $tmp
    return $out
}

# First line of the LEF names its generator.
proc wlk::mark_lef {path who} {
    set text [wlk::read_text $path]
    set fh [open $path w]
    puts $fh "# Generated by wimlayoutkit $who through Magic lef write, not by hand"
    puts -nonewline $fh $text
    close $fh
}
