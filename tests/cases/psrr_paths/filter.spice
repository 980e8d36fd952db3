* ----------------------------------------------------------------------
* filter.spice  Small extracted-filter fragment for the path probe
* ----------------------------------------------------------------------

.subckt gmc_lpf4 VDDA VSS IN OUT IBIAS
X1 n1 feed VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
X2 x1 feed n1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
X3 x1 x1 s1 s1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
X4 VSS IN s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
X5 VDDA x1 s2 s2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
X6 feed feed n2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
X7 n2 feed VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
C1 VDDA x1 5f
X8 feed IBIAS n3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.5
C2 feed VSS 30f
C3 feed OUT 12f
C4 feed VDDA 40f
.ends gmc_lpf4
