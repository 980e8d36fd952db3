# ----------------------------------------------------------------------
# abstract.tcl  Magic abstract views read back from the built LEF
# ----------------------------------------------------------------------
# Run by Magic from the project root; WLK_CELLS names the cells.

set from [file normalize build/lef]
set to   [file normalize build/abstract]
file mkdir $to

# ---- Abstract ----------------------------------------------------------------------

# The stamp is fixed to the CRC-32 of the LEF, below 2^31 for Magic's
# signed field, because Magic would write the time of the save. Two
# builds of one LEF then match, and a parent cell still sees a new
# stamp when the LEF changes.
set here   [pwd]
set failed 0
foreach cell $env(WLK_CELLS) {
    set lef  [file join $from $cell.lef]
    set view [file join $to $cell.mag]
    file delete -force $view
    if {[catch {
        if {![file exists $lef]} { error "no LEF $lef" }
        set fh [open $lef rb]
        set stamp [expr {[zlib crc32 [read $fh]] & 0x7fffffff}]
        close $fh

        lef datestamp $stamp
        lef read $lef
        load $cell -silent
        cd $to
        save $cell

        set fh [open $view r]
        set head [read $fh 200]
        close $fh
        if {![regexp -line "^timestamp $stamp\$" $head]} {
            error "Magic did not write the fixed stamp $stamp"
        }
    } msg]} {
        file delete -force $view
        puts "FAILED abstract $cell: $msg"
        incr failed
    } else {
        puts "abstract $cell  timestamp $stamp"
    }
    cd $here
}
puts "[expr {[llength $env(WLK_CELLS)] - $failed}] abstracts written, $failed failed"
exit [expr {$failed ? 1 : 0}]
