* Ideal stand-in of the filter for the bench tests
* Four first-order sections of poles p1 to p4 (Hz), each buffered, with
* 1 kOhm resistors; the last capacitor leaves room for the bench's 1 pF
* load. IBIAS sinks into 1 MOhm, and each stage's source sits at s_volts.

.subckt gmc_lpf4 VDDA VSS IN OUT IBIAS
E1    a1 VSS  IN VSS   1
R1    a1 x1   1k
C1    x1 VSS  {1 / (6.283185307 * 1000 * p1)}
E2    a2 VSS  x1 VSS   1
R2    a2 x2   1k
C2    x2 VSS  {1 / (6.283185307 * 1000 * p2)}
E3    a3 VSS  x2 VSS   1
R3    a3 x3   1k
C3    x3 VSS  {1 / (6.283185307 * 1000 * p3)}
E4    a4 VSS  x3 VSS   1
R4    a4 OUT  1k
C4    OUT VSS {1 / (6.283185307 * 1000 * p4) - 1e-12}
RIB   IBIAS VSS 1Meg
RDD   VDDA VSS  1Meg
VS1   s1 VSS  {s_volts}
VS2   s2 VSS  {s_volts}
VS3   s3 VSS  {s_volts}
VS4   s4 VSS  {s_volts}
.ends gmc_lpf4
