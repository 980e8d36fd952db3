* ----------------------------------------------------------------------
* nounits.spice  Extracted-preamp fragment without a Miller unit
* ----------------------------------------------------------------------

.subckt ecg_preamp VDDA VSS INP INN OUT IBIAS
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=20.45 w=20.45
Cw1 OUT n1 1.0835e-13
.ends ecg_preamp
