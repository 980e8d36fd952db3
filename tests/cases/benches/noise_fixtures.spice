* noise_fixtures.spice  Filter stand-in for the noise and DR benches
* ----------------------------------------------------------------------

.subckt gmc_lpf4 VDDA VSS IN OUT IBIAS
VIB   IBIAS VSS 0
RN    nz VSS    {rn}
CN    nz VSS    {cn}
BOUT  OUT VSS   V = V(IN) + {k2} * (V(IN) - {vcm}) * (V(IN) - {vcm})
+                 + {k3} * (V(IN) - {vcm}) * (V(IN) - {vcm}) * (V(IN) - {vcm}) + V(nz)
.ends gmc_lpf4
