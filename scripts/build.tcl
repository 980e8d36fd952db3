# ----------------------------------------------------------------------
# build.tcl  Builds every cell of params/ in Magic
# ----------------------------------------------------------------------
# Run from the project root by Magic in batch mode; WLK_CELLS may name
# some cells. Exits non-zero when any cell fails, after trying them all.

set root [pwd]
lappend auto_path [file join $root tcl]
package require wimlayoutkit

# ---- Parameter files -------------------------------------------------------------

proc read_params {path} {
    set fh [open $path r]
    set lines [split [read $fh] \n]
    close $fh
    set text {}
    foreach line $lines {
        if {[regexp {^\s*#} $line]} { continue }
        append text $line \n
    }
    if {[catch {dict size $text}]} {
        error "$path: not a parameter dict"
    }
    return $text
}

# ---- Build -------------------------------------------------------------------------

# Primitives of the plan whose procs do not exist yet; each stands on
# signoff/pending. Their dicts are read and reported, not built.
set unbuilt {filter}

set failed 0
set pending 0
set files [lsort [glob -nocomplain [file join $root params *.dict]]]
if {[info exists env(WLK_CELLS)] && $env(WLK_CELLS) ne {}} {
    set files [lmap c $env(WLK_CELLS) { file join $root params $c.dict }]
}
foreach path $files {
    set cell [file rootname [file tail $path]]
    if {[catch {
        set params [read_params $path]
        set primitive [dict get $params primitive]
        set params [dict remove $params primitive]
        if {[dict get $params cell] ne $cell} {
            error "$path: cell '[dict get $params cell]' differs from the file name"
        }
        if {$primitive in $unbuilt} {
            puts "unbuilt $cell: wlk::$primitive is not written yet (signoff/pending unbuilt:cell:$primitive)"
            incr pending
        } else {
            set t0 [::tcl::clock::milliseconds]
            set out [wlk::$primitive $params]
            puts [format "built  %-28s %6d ms  bbox %s" $cell \
                      [expr {[::tcl::clock::milliseconds] - $t0}] [dict get $out bbox]]
        }
    } msg]} {
        puts "FAILED $cell: $msg"
        if {[info exists env(WLK_TRACE)]} { puts $::errorInfo }
        incr failed
    }
}
puts "[llength $files] cells, $failed failed, $pending not built yet"
exit [expr {$failed ? 1 : 0}]
