* ----------------------------------------------------------------------
* miller.spice  Transistor-level preamp stand-in for scratch runs
* ----------------------------------------------------------------------

.subckt ecg_preamp VDDA VSS INP INN OUT IBIAS

* ---- PMOS mirror from IBIAS, tail 1 uA, second stage 1.5 uA
XM8     IBIAS IBIAS VDDA VDDA  sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4
XM5_1   TAIL IBIAS VDDA VDDA   sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4
XM5_2   TAIL IBIAS VDDA VDDA   sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4
XM7_1   OUT IBIAS VDDA VDDA    sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4
XM7_2   OUT IBIAS VDDA VDDA    sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4
XM7_3   OUT IBIAS VDDA VDDA    sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4

* ---- Input pair, n-well on TAIL
XM1_1   X INN TAIL TAIL        sky130_fd_pr__pfet_g5v0d10v5 L=4 W=25
XM1_2   X INN TAIL TAIL        sky130_fd_pr__pfet_g5v0d10v5 L=4 W=25
XM1_3   X INN TAIL TAIL        sky130_fd_pr__pfet_g5v0d10v5 L=4 W=25
XM1_4   X INN TAIL TAIL        sky130_fd_pr__pfet_g5v0d10v5 L=4 W=25
XM2_1   N1 INP TAIL TAIL       sky130_fd_pr__pfet_g5v0d10v5 L=4 W=25
XM2_2   N1 INP TAIL TAIL       sky130_fd_pr__pfet_g5v0d10v5 L=4 W=25
XM2_3   N1 INP TAIL TAIL       sky130_fd_pr__pfet_g5v0d10v5 L=4 W=25
XM2_4   N1 INP TAIL TAIL       sky130_fd_pr__pfet_g5v0d10v5 L=4 W=25

* ---- Mirror load
XM3_1   X X VSS VSS            sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4
XM3_2   X X VSS VSS            sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4
XM4_1   N1 X VSS VSS           sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4
XM4_2   N1 X VSS VSS           sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4

* ---- Second stage and Miller capacitor
XM6_1   OUT N1 VSS VSS         sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4
XM6_2   OUT N1 VSS VSS         sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4
XM6_3   OUT N1 VSS VSS         sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4
XM6_4   OUT N1 VSS VSS         sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4
XM6_5   OUT N1 VSS VSS         sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4
XM6_6   OUT N1 VSS VSS         sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4
CC    N1 OUT                12p

.ends ecg_preamp
