* wells.sp  Preamp well nets at the operating point in unity gain
* ----------------------------------------------------------------------

* ---- Supply, reference, input and load
Vdd    vdda 0     {vdd}
Iref   ibias 0    {ibias}
Vin    inp 0      {vcm}
Cl     out 0      {cload}
XDUT   vdda 0 inp out out ibias  ecg_preamp

.control
* The input pair's n-well is on the tail and the mirror's on VDDA; the
* post judges the exported preamp's wells against these two.
op
let pre_tail = v(xdut.tail)
let pre_vdda = v(vdda)
print pre_tail pre_vdda
.endc
.end
