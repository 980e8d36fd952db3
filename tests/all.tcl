# ----------------------------------------------------------------------
# all.tcl  Runs every tcltest file under Magic and counts the results
# ----------------------------------------------------------------------
# A test named in tests/misses that fails is a known miss: printed, not
# counted as failed. A listed miss that passes is counted as failed, so
# that the list is kept true.

package require tcltest
namespace import ::tcltest::*

set root [file normalize [pwd]]
lappend auto_path [file join $root tcl]
package require wimlayoutkit

# ---- Known misses ------------------------------------------------------------------

set misses {}
set path [file join $root tests misses]
if {[file exists $path]} {
    set fh [open $path r]
    foreach line [split [read $fh] \n] {
        if {[regexp {^\s*(#|$)} $line]} { continue }
        lappend misses [lindex $line 0]
    }
    close $fh
}

# ---- Result hook -------------------------------------------------------------------

set passed 0
set failed 0
set missed 0
rename ::test {}
proc ::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    set bad [expr {$::tcltest::numTests(Failed) > $before}]
    if {$name in $::misses} {
        if {$bad} {
            incr ::missed
            puts "miss   $name (listed in tests/misses)"
        } else {
            incr ::failed
            puts "FAILED $name passes but is listed in tests/misses"
        }
    } elseif {$bad} {
        incr ::failed
    } else {
        incr ::passed
    }
}

# ---- Run -----------------------------------------------------------------------------

configure -verbose e -singleproc 1
set files [lsort [glob -nocomplain [file join $root tests *.test]]]
if {[info exists env(WLK_TESTS)] && $env(WLK_TESTS) ne {}} {
    set files [lmap t $env(WLK_TESTS) { file join $root tests $t.test }]
}
foreach file $files {
    puts "---- [file tail $file]"
    if {[catch {source $file} msg]} {
        incr failed
        puts "FAILED [file tail $file] did not run: $msg"
    }
}
if {$missed} { puts "$missed known misses" }
puts "$passed passed, $failed failed"
if {[info exists env(WLK_COUNT)]} {
    set fh [open $env(WLK_COUNT) w]
    puts $fh "$passed $failed $missed"
    close $fh
}
exit [expr {$failed ? 1 : 0}]
