* Ideal stand-ins of the filter for the cross-checks of its benches
* One subcircuit gmc_lpf4 is picked by the parameter fixture:
*   1  a resistor rq from VDDA, IBIAS sunk to VSS            (iq)
*   2  OUT = IN + ratio x VDDA                               (psrr)
*   3  one RC pole at fc, buffered from the bench's load        (tran)
*   4  OUT = IN + k (IN - VCM)^2, a second harmonic of k a / 2 (thd)
*   5  one pole at gk (I(IBIAS) + i0) / (2 pi 1 nF), 2 kHz at 10 nA (tune)

.subckt gmc_lpf4 VDDA VSS IN OUT IBIAS
VIB   IBIAS VSS 0
RQ    VDDA VSS  {fixture == 1 ? rq : 1e12}
E1    mid VSS   IN VSS 1
E2    ps VSS    VDDA VSS {ratio}
R3    IN x3     1k
C3    x3 VSS    {1 / (6.283185307 * 1000 * fc)}
B4    hd VSS    V = V(IN) + {k} * (V(IN) - {vcm}) * (V(IN) - {vcm})
B5    VSS x5    I = {gk} * (I(VIB) + {i0}) * (V(IN) - V(x5))
C5    x5 VSS    1n
.param s2 = {fixture == 2 ? 1 : 0}
.param s3 = {fixture == 3 ? 1 : 0}
.param s4 = {fixture == 4 ? 1 : 0}
.param s5 = {fixture == 5 ? 1 : 0}
R5    x5 VSS    1e12
BOUT  OUT VSS   V = {s2} * (V(mid) + V(ps)) + {s3} * V(x3) + {s4} * V(hd) + {s5} * V(x5)
.ends gmc_lpf4
