* miller.spice  Transistor-level preamp stand-in for scratch runs
* ----------------------------------------------------------------------

.subckt ecg_preamp VDDA VSS INP INN OUT IBIAS

* ---- PMOS mirror from IBIAS, tail 1 uA, second stage 1.5 uA
XM8   IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4
XM5   TAIL IBIAS VDDA VDDA  sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 m=2
XM7   OUT IBIAS VDDA VDDA   sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 m=3

* ---- Input pair, n-well on TAIL
XM1   X INN TAIL TAIL       sky130_fd_pr__pfet_g5v0d10v5 L=4 W=25 m=4
XM2   N1 INP TAIL TAIL      sky130_fd_pr__pfet_g5v0d10v5 L=4 W=25 m=4

* ---- Mirror load
XM3   X X VSS VSS           sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 m=2
XM4   N1 X VSS VSS          sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 m=2

* ---- Second stage and Miller capacitor
XM6   OUT N1 VSS VSS        sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 m=6
CC    N1 OUT                12p

.ends ecg_preamp
