* Hand-written extraction without wiring on x3, for the model table's tests
.subckt gmc_lpf4 VDDA VSS IN OUT IBIAS
C1 x1 VSS 100f
C2 x2 VSS 200f
C3 OUT VSS 400f
.ends gmc_lpf4
