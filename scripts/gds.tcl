# ----------------------------------------------------------------------
# gds.tcl  Writes the GDS of built cells for the layout plots
# ----------------------------------------------------------------------
# Run by Magic from the project root; WLK_CELLS names the cells.

file mkdir build/gds
foreach cell $env(WLK_CELLS) {
    load build/mag/$cell -silent
    gds write build/gds/$cell.gds
}
quit -noprompt
