* n of sky130_fd_pr__pfet_g5v0d10v5, bulk on source, drain held at vds
* Three copies at 0.95, 1 and 1.05 times i0, with source and bulk on a
* 3.3 V rail. Each servo source E drives its gate down until the drain
* sits vds below the rail. run.sp holds the models, .temp and the
* parameters w, l, i0 and vds.
.include "run.sp"

* ---- Rail and reference drain voltage
Vtop  top 0   3.3
Vref  top ref {vds}

* ---- Servoed devices
I1    d1 0    {i0}
E1    g1 top  d1 ref 1e4
X1    d1 g1 top top  sky130_fd_pr__pfet_g5v0d10v5  w={w} l={l}

I2    d2 0    {0.95*i0}
E2    g2 top  d2 ref 1e4
X2    d2 g2 top top  sky130_fd_pr__pfet_g5v0d10v5  w={w} l={l}

I3    d3 0    {1.05*i0}
E3    g3 top  d3 ref 1e4
X3    d3 g3 top top  sky130_fd_pr__pfet_g5v0d10v5  w={w} l={l}

.control
op
print v(d1) v(g1) v(g2) v(g3)
print @m.x1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.x1.msky130_fd_pr__pfet_g5v0d10v5[gds]
.endc
.end
