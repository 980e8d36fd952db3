* Filter f-3dB of one mismatch sample against its typical value, after extraction
* One run is one mismatch sample at tt. f_sample is its f-3dB, found as
* benches/ac.sp finds it; then mismatch is switched off with alterparam
* MC_MM_SWITCH=0 and reset, and the same ac run gives f_typ, the typical
* value of the same netlist. f3db_dev_pct is the sample's distance from
* it, in percent.

* ---- Supply, reference, input and load
Vdd    vdda 0     {vdd}
Iref   vdda ibias {ibias}
Vin    in 0       dc {vcm} ac 1
Cl     out 0      1p
XDUT   vdda 0 in out ibias  gmc_lpf4

.control
ac dec 50 1 10k
let g = db(v(out) / v(in))
meas ac g_10 find g at=10
let ref = g_10 - 3.0103
meas ac f_sample when g = ref
set sample = $&f_sample

alterparam MC_MM_SWITCH=0
reset
ac dec 50 1 10k
let g = db(v(out) / v(in))
meas ac g_10 find g at=10
let ref = g_10 - 3.0103
meas ac f_typ when g = ref
let f3db_dev_pct = 100 * ($sample / f_typ - 1)
print f3db_dev_pct
.endc
.end
