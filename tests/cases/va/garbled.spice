* Hand-written extraction with an unparsed capacitor, for the model table's tests
.subckt gmc_lpf4 VDDA VSS IN OUT IBIAS
C1 x1 VSS 100f
C2 x2 VSS two
C3 x3 VSS 300f
C4 OUT VSS 400f
.ends gmc_lpf4
