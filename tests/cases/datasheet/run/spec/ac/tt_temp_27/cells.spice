.subckt gmc_lpf4 VDDA VSS IN OUT IBIAS
C1 OUT VSS 1p
.ends
