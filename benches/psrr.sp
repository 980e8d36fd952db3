* Filter PSRR after extraction: unit ripple on VDDA, then unit signal on IN
* The first ac run drives VDDA alone with IN at VCM, the second IN alone.
* psrr_100hz_db and psrr_1khz_db are the passband gain (IN to OUT at
* 10 Hz) over the gain from VDDA to OUT at 100 Hz and 1 kHz, and
* psrr_1khz_samefreq_db takes both gains at 1 kHz.

* ---- Supply, reference, input and load
Vdd    vdda 0     dc {vdd} ac 1
Iref   vdda ibias {ibias}
Vin    in 0       dc {vcm} ac 0
Cl     out 0      1p
XDUT   vdda 0 in out ibias  gmc_lpf4

.control
ac dec 50 1 10k
let gs = db(v(out))
meas ac gs_100 find gs at=100
meas ac gs_1k find gs at=1000
set ripple_100 = $&gs_100
set ripple_1k = $&gs_1k
alter Vdd acmag = 0
alter Vin acmag = 1
ac dec 50 1 10k
let gi = db(v(out))
meas ac gi_10 find gi at=10
meas ac gi_1k find gi at=1000
let psrr_100hz_db = gi_10 - $ripple_100
let psrr_1khz_db = gi_10 - $ripple_1k
let psrr_1khz_samefreq_db = gi_1k - $ripple_1k
print psrr_100hz_db psrr_1khz_db psrr_1khz_samefreq_db
.endc
.end
