# ----------------------------------------------------------------------
# pkgIndex.tcl  Package index of wimlayoutkit
# ----------------------------------------------------------------------

package ifneeded wimlayoutkit 0.1 [list source [file join $dir wimlayoutkit.tcl]]
