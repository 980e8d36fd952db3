# ----------------------------------------------------------------------
# gds.tcl  Writes the GDS of built cells for the layout plots
# ----------------------------------------------------------------------
# Run by Magic from the project root; WLK_CELLS names the cells.

# a filter's parts are found beside it
path search [concat [file normalize build/mag] [path search]]

file mkdir build/gds
foreach cell $env(WLK_CELLS) {
    load build/mag/$cell -silent
    gds write build/gds/$cell.gds
}
quit -noprompt
