* ----------------------------------------------------------------------
* mixed.spice  Extracted-preamp fragment with Miller units of two sizes
* ----------------------------------------------------------------------

.subckt ecg_preamp VDDA VSS INP INN OUT IBIAS
X1 n1 OUT sky130_fd_pr__cap_mim_m3_1 l=20.45 w=20.45
X2 n1 OUT sky130_fd_pr__cap_mim_m3_1 l=20 w=20.45
.ends ecg_preamp
