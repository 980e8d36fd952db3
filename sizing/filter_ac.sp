* Extracted filter at a new MIM unit side, f-3dB for the recentring
.include "run.sp"

* ---- Supply, reference, input and load
Vdd    vdda 0     {vdd}
Iref   vdda ibias {ibias}
Vin    in 0       dc {vcm} ac 1
Cl     out 0      {cload}
XDUT   vdda 0 in out ibias  gmc_lpf4

.control
ac dec 50 1 10k
let g = db(v(out) / v(in))
meas ac g_10 find g at=10
let ref = g_10 - 3.0103
meas ac f3db_hz when g = ref
.endc
.end
