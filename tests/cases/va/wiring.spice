* Hand-written extraction for the model table's tests
.subckt gmc_lpf4 VDDA VSS IN OUT IBIAS
X1 x1 VSS sky130_fd_pr__cap_mim_m3_1 l=20.93 w=20.93
C1 x1 VSS 100f
C2 x1 x2 20f
C3 x2 VSS 0.2p
C4 x3 VSS 300e-15
C5 OUT VSS 400f
C6 x3 OUT 1f
.ends gmc_lpf4
