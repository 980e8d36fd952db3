# ----------------------------------------------------------------------
# export.tcl  GDS and extraction of cells for the layout checks
# ----------------------------------------------------------------------
# Run by Magic from the project root. WLK_EXPORT_FROM is the folder of
# the .mag files, WLK_EXPORT_TO the output folder, and WLK_CELLS the
# cells (every .mag of the source folder when empty).

set from [file normalize $env(WLK_EXPORT_FROM)]
set to   [file normalize $env(WLK_EXPORT_TO)]
file mkdir $to

set cells {}
if {[info exists env(WLK_CELLS)]} { set cells $env(WLK_CELLS) }
if {$cells eq {}} {
    set cells [lmap f [lsort [glob -nocomplain -directory $from *.mag]] {
        file rootname [file tail $f]
    }]
}

# ---- Export ------------------------------------------------------------------------

# Stale files of a cell are removed first, so that a failed export
# leaves nothing for the checks to read.
set here   [pwd]
set failed 0
foreach cell $cells {
    foreach ext {gds ext} { file delete -force [file join $to $cell.$ext] }
    if {[catch {
        if {![file exists [file join $from $cell.mag]]} {
            error "no layout [file join $from $cell.mag]"
        }
        load [file join $from $cell] -silent

        # A block is flattened under its own name, keeping only its own
        # labels, because the checks read one flat cell and the parts'
        # labels would add names of the parts' pins to the block's nets.
        if {[cellname list children $cell] ne {}} {
            flatten -dotoplabels wlk_flat
            cellname delete $cell
            cellname rename wlk_flat $cell
            load $cell -silent
        }
        select top cell
        gds write [file join $to $cell.gds]

        # extraction reads the GDS back, as sign-off does, because Magic
        # makes the isolated p-well of a deep n-well only on GDS input
        load wlk_blank -silent
        cellname delete $cell
        gds read [file join $to $cell.gds]
        load $cell -silent
        select top cell
        cd $to
        extract no all
        extract do local
        extract all
    } msg]} {
        puts "FAILED export $cell: $msg"
        incr failed
    } else {
        puts "export $cell"
    }
    cd $here
}
puts "[llength $cells] cells exported, $failed failed"
exit [expr {$failed ? 1 : 0}]
