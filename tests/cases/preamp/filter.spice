* filter.spice  Behavioural filter stand-in of known figures
* ----------------------------------------------------------------------

.subckt gmc_lpf4 VDDA VSS IN OUT IBIAS

* ---- Reference branch
VIB   VDDA IBIAS 0.8

* ---- Gain gf, one pole at fp
* Controlled sources and capacitors are noiseless, so RO is the only
* noise that reaches OUT.
B1    VSS x      I = {gf} * V(IN)
G1    x VSS      x VSS 1
C1    x VSS      {1 / (6.283185307 * fp)}
EOUT  y VSS      x VSS 1
RO    y OUT      {ro}

.ends gmc_lpf4
