* psrr.sp  Preamp PSRR at 100 Hz and 1 kHz in unity gain
* ----------------------------------------------------------------------

* ---- Supply, reference, input and load
Vdd    vdda 0     dc {vdd} ac 1
Iref   ibias 0    {ibias}
Vin    inp 0      dc {vcm} ac 0
Cl     out 0      {cload}
XDUT   vdda 0 inp out out ibias  ecg_preamp

.control
* ---- Ripple on VDDA
ac dec 1 100 1k
set ripple = $curplot

* ---- Signal on INP
alter Vdd acmag = 0
alter Vin acmag = 1
ac dec 1 100 1k

* ---- Signal gain over supply gain, each at its own frequency
let supply_gain = {$ripple}.v(out) / {$ripple}.v(vdda)
let signal_gain = v(out) / v(inp)
if vecmin(mag(supply_gain)) le 0
  echo "Error: psrr: the gain from VDDA to OUT is zero"
  quit 1
end
let psrr_db = db(signal_gain / supply_gain)
let psrr_100hz_db = psrr_db[0]
let psrr_1khz_db = psrr_db[1]
print psrr_100hz_db psrr_1khz_db
.endc
.end
