* cmrr.sp  Preamp CMRR at 50 Hz and 60 Hz
* ----------------------------------------------------------------------

* ---- Supply, reference and load
Vdd    vdda 0     {vdd}
Iref   ibias 0    {ibias}
Cl     out 0      {cload}
XDUT   vdda 0 inp inn out ibias  ecg_preamp

* ---- Common-mode and differential drive about VCM
Vcm    cm 0       dc {vcm} ac 0
Vpos   inp cm     dc 0 ac 0.5
Vneg   cm ref     dc 0 ac 0.5

* ---- DC servo, as in ol.sp
Ghold  0 hold     out ref 1
Rhold  hold 0     1
Chold  hold 0     1T
Ehold  inn ref    hold 0 1

.control
* ---- Differential run
* Three points, because ngspice turns a linear sweep of two points into
* one at 50 Hz.
ac lin 3 50 60
set differential = $curplot

* ---- Common-mode run
* The drive is switched with alter and without reset, because plain
* ngspice draws new mismatch values at reset.
alter Vcm acmag = 1
alter Vpos acmag = 0
alter Vneg acmag = 0
ac lin 3 50 60

* ---- Ad and Acm from both runs
* Each run gives OUT = Ad vd + Acm vc at the pins, and the two runs
* solved together give Ad and Acm without the servo's residue.
let out_d = {$differential}.v(out)
let vd_d = {$differential}.v(inp) - {$differential}.v(inn)
let vc_d = ({$differential}.v(inp) + {$differential}.v(inn)) / 2
let vd_c = v(inp) - v(inn)
let vc_c = (v(inp) + v(inn)) / 2
let det = vd_d * vc_c - vd_c * vc_d
let ad = (out_d * vc_c - v(out) * vc_d) / det
let acm = (vd_d * v(out) - vd_c * out_d) / det
if vecmin(mag(acm)) le 0
  echo "Error: cmrr: the common-mode gain is zero"
  quit 1
end
let cmrr_db = db(ad / acm)
let cmrr_50hz_db = cmrr_db[0]
let cmrr_60hz_db = cmrr_db[2]
print cmrr_50hz_db cmrr_60hz_db
.endc
.end
