* psrr_path.sp  Which part couples VDDA to OUT, on the extracted parts
* ----------------------------------------------------------------------
* Probe deck, not a sign-off bench. The filter's parts are wired as in
* gmc_lpf4, with the PMOS mirror and the stages' rails each on their own
* copy of VDDA; the bench's reference is an ideal source and couples
* nothing. Unit ripple goes on one copy at a time, and the gains from it
* to OUT at 100 Hz and 1 kHz are printed in dB.

* ---- Two copies of VDDA
Vm     vdd_m 0    dc {vdd} ac 1
Vs     vdd_s 0    dc {vdd} ac 0

* ---- The filter's parts, wired as in gmc_lpf4
Iref   vdd_s ibias {ibias}
Vin    in 0       dc {vcm}
Cl     out 0      1p
XA     x1 x2 x3 out 0       caparray_filter
XN     ibias x2 out feed 0  mirror_n_filter
XP     feed x1 x3 vdd_m     mirror_p_filter
XS1    in x1 vdd_s 0 s1     stage_rise_filter
XS2    x1 x2 vdd_s 0 s2     stage_fall_filter
XS3    x2 x3 vdd_s 0 s3     stage_rise_filter
XS4    x3 out vdd_s 0 s4    stage_fall_filter

.control
ac dec 50 1 10k
let g = db(v(out))
meas ac mirror_100 find g at=100
meas ac mirror_1k find g at=1000
set m100 = $&mirror_100
set m1k = $&mirror_1k
alter Vm acmag = 0
alter Vs acmag = 1
ac dec 50 1 10k
let g = db(v(out))
meas ac rails_100 find g at=100
meas ac rails_1k find g at=1000
set s100 = $&rails_100
set s1k = $&rails_1k
echo "to OUT at 100 Hz: mirror $m100 dB, rails $s100 dB"
echo "to OUT at 1 kHz: mirror $m1k dB, rails $s1k dB"
.endc
.end
