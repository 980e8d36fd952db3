* ----------------------------------------------------------------------
* miller.spice  Extracted-preamp fragment with four Miller units
* ----------------------------------------------------------------------

.subckt ecg_preamp VDDA VSS INP INN OUT IBIAS
X0 n1 INP tail tail sky130_fd_pr__pfet_g5v0d10v5 ad=1.75 pd=12.78 as=1.75 ps=12.78 w=12.5 l=4
X1 n1 OUT sky130_fd_pr__cap_mim_m3_1 l=20.45 w=20.45
X2 OUT n1 sky130_fd_pr__cap_mim_m3_1 l=20.45 w=20.45
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=20.45 w=20.45
X4 n1 OUT sky130_fd_pr__cap_mim_m3_1 l=20.45 w=20.45
X5 n1 OUT sky130_fd_pr__cap_mim_m3_1 l=20.45 w=20.45
Cw1 OUT n1 1.0835e-13
Cw2 n1 VSS 2.056e-13
Cw3 n1 OUT 5f
.ends ecg_preamp
