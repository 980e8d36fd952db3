* ----------------------------------------------------------------------
* flat.spice  Flat preamp stand-in for the power-up post
* ----------------------------------------------------------------------

.subckt ecg_preamp VDDA VSS INP INN OUT IBIAS

* ---- Mirror cascodes of the tail, two each way round
X1   tail IBIAS net_1 VDDA       sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
X2   net_2 IBIAS tail VDDA       sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
X3   tail IBIAS net_3 VDDA       sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
X4   net_4 IBIAS tail VDDA       sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5

* ---- Rest of the mirror
X5   net_1 IBIAS VDDA VDDA       sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
X6   OUT IBIAS net_6 VDDA        sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
X7   IBIAS IBIAS net_7 VDDA      sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5

* ---- Input pair and its dummy, all on the tail
X8   n1 INP tail tail            sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=4
X9   tail INN dm tail            sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=4
X10  tail tail dm tail           sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=4

* ---- Load, second stage two each way round, and its dummy
X11  n1 dm VSS VSS               sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20
X12  OUT n1 VSS VSS              sky130_fd_pr__nfet_g5v0d10v5 w=2.455 l=2
X13  VSS n1 OUT VSS              sky130_fd_pr__nfet_g5v0d10v5 w=2.455 l=2
X14  OUT n1 VSS VSS              sky130_fd_pr__nfet_g5v0d10v5 w=2.455 l=2
X15  VSS n1 OUT VSS              sky130_fd_pr__nfet_g5v0d10v5 w=2.455 l=2
X16  OUT VSS VSS VSS             sky130_fd_pr__nfet_g5v0d10v5 w=2.455 l=2

* ---- Miller capacitor and a parasitic
C1   n1 OUT 13.58p
C2   tail VSS 1f

.ends ecg_preamp
