* n of sky130_fd_pr__nfet_g5v0d10v5, bulk on source, drain held at vds
* Three copies at 0.95, 1 and 1.05 times i0. Each servo source E drives
* its gate until the drain sits at vds, so every copy carries its
* current at the same drain voltage. run.sp holds the models, .temp and
* the parameters w, l, i0 and vds.
.include "run.sp"

* ---- Reference drain voltage
Vref  ref 0  {vds}

* ---- Servoed devices
I1    0 d1   {i0}
E1    g1 0   d1 ref 1e4
X1    d1 g1 0 0  sky130_fd_pr__nfet_g5v0d10v5  w={w} l={l}

I2    0 d2   {0.95*i0}
E2    g2 0   d2 ref 1e4
X2    d2 g2 0 0  sky130_fd_pr__nfet_g5v0d10v5  w={w} l={l}

I3    0 d3   {1.05*i0}
E3    g3 0   d3 ref 1e4
X3    d3 g3 0 0  sky130_fd_pr__nfet_g5v0d10v5  w={w} l={l}

.control
op
print v(d1) v(g1) v(g2) v(g3)
print @m.x1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.x1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x1.msky130_fd_pr__nfet_g5v0d10v5[gds]
.endc
.end
