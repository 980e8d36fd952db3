* offset.sp  Preamp input offset in unity gain
* ----------------------------------------------------------------------

* ---- Supply, reference, input and load
Vdd    vdda 0     {vdd}
Iref   ibias 0    {ibias}
Vin    inp 0      {vcm}
Cl     out 0      {cload}
XDUT   vdda 0 inp out out ibias  ecg_preamp

.control
op
let vos_mv = 1e3 * (v(out) - v(inp))
print vos_mv
.endc
.end
