* amplifier.spice  Behavioural preamp stand-in of known figures
* ----------------------------------------------------------------------

.subckt ecg_preamp VDDA VSS INP INN OUT IBIAS

* One gain factor is drawn for each sample and scales the differential
* and the common-mode gain alike, so CMRR is the same for every draw
* only when both ac runs see one draw.
VDRAW draw VSS    {agauss(1, spread, 1)}

* ---- Reference branch and supply load
VIB   VDDA IBIAS 0.8
RQ    VDDA VSS   {rq}

* ---- Input resistor and offset
* Poles and gains are controlled sources and capacitors, which are
* noiseless, so RN is the only noise that reaches OUT.
RN    INP xn     {rn}
VOS   xp xn      {vos}

* ---- First stage, gain a0, pole p1
B1    VSS n1     I = {a0} * V(draw) * (V(xp) - V(INN))
G1    n1 VSS     n1 VSS 1
C1    n1 VSS     {1 / (6.283185307 * p1)}

* ---- Second stage with common mode, pole p2
* The common mode enters after the first pole, so CMRR falls from its
* DC value cmrr as |1 + j f / p1|.
B2    VSS n2     I = V(n1) + {a0 / cmrr} * V(draw) * (0.5 * (V(xp) + V(INN)) - {vcm})
G2    n2 VSS     n2 VSS 1
C2    n2 VSS     {1 / (6.283185307 * p2)}

* ---- Output with supply gain kvdd
BOUT  OUT VSS    V = V(n2) + {kvdd} * (V(VDDA) - {vdd})

.ends ecg_preamp
