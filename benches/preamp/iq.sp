* iq.sp  Preamp supply current, reference included
* ----------------------------------------------------------------------

* ---- Supply, reference, input and load
Vdd    vdda 0     {vdd}
Iref   ibias 0    {ibias}
Vin    inp 0      {vcm}
Cl     out 0      {cload}
XDUT   vdda 0 inp out out ibias  ecg_preamp

.control
* The reference sinks IBIAS to ground, and the block draws it from
* VDDA, so the current of Vdd alone already holds it once.
op
let iq_ua = -1e6 * i(Vdd)
print iq_ua
.endc
.end
