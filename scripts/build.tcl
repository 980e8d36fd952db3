# ----------------------------------------------------------------------
# build.tcl  Builds every cell of params/ in Magic
# ----------------------------------------------------------------------
# Run from the project root by Magic in batch mode. WLK_DIRS names the
# folders of parameter dicts (params alone by default), WLK_CELLS may
# name some cells of them, and WLK_BUILD the build folder (build by
# default). Exits non-zero when any cell fails, after trying them all.

set root [pwd]
lappend auto_path [file join $root tcl]
package require wimlayoutkit
if {[info exists env(WLK_BUILD)] && $env(WLK_BUILD) ne {}} {
    wlk::set_build_dir $env(WLK_BUILD)
}

# ---- Build -------------------------------------------------------------------------

# A block of parts (a primitive with a _parts proc, the filter and the
# preamp) writes its parts again around itself, so blocks come last,
# after every part has been built from its own dict.
set failed 0
set dirs params
if {[info exists env(WLK_DIRS)] && $env(WLK_DIRS) ne {}} {
    set dirs $env(WLK_DIRS)
}
set files {}
foreach dir $dirs {
    lappend files {*}[lsort [glob -nocomplain [file join $root $dir *.dict]]]
}
if {[info exists env(WLK_CELLS)] && $env(WLK_CELLS) ne {}} {
    set files {}
    foreach c $env(WLK_CELLS) {
        set found {}
        foreach dir $dirs {
            set path [file join $root $dir $c.dict]
            if {[file exists $path]} { lappend found $path }
        }
        if {[llength $found] != 1} {
            puts "FAILED $c: [llength $found] parameter files of that name in [join $dirs {, }]"
            incr failed
            continue
        }
        lappend files {*}$found
    }
}
set jobs {}
foreach path $files {
    set cell [file rootname [file tail $path]]
    if {[catch {
        set params [wlk::read_params $path]
        set primitive [dict get $params primitive]
        if {[dict get $params cell] ne $cell} {
            error "$path: cell '[dict get $params cell]' differs from the file name"
        }
        lappend jobs [list [llength [info commands wlk::${primitive}_parts]] $cell $primitive [dict remove $params primitive]]
    } msg]} {
        puts "FAILED $cell: $msg"
        incr failed
    }
}
foreach job [lsort -integer -index 0 $jobs] {
    lassign $job - cell primitive params
    set t0 [::tcl::clock::milliseconds]
    if {[catch {wlk::$primitive $params} out]} {
        puts "FAILED $cell: $out"
        if {[info exists env(WLK_TRACE)]} { puts $::errorInfo }
        incr failed
        continue
    }
    puts [format "built  %-28s %6d ms  bbox %s" $cell \
              [expr {[::tcl::clock::milliseconds] - $t0}] [dict get $out bbox]]
}
puts "[llength $files] cells, $failed failed"
exit [expr {$failed ? 1 : 0}]
