* Filter f-3dB against IBIAS from 0.5 to 4 times nominal, after extraction
* The deck finds f3db as benches/ac.sp does at IBIAS of 0.5, 1, 2 and 4
* times the corner's ibias. tune_err_pct is the worst departure of
* f3db(k) / (k f3db(1)) from 1, of either sign, in percent.

* ---- Supply, reference, input and load
Vdd    vdda 0     {vdd}
Iref   vdda ibias {ibias}
Vin    in 0       dc {vcm} ac 1
Cl     out 0      1p
XDUT   vdda 0 in out ibias  gmc_lpf4

.control
op
let ib = @iref[dc]
set ib0 = $&ib

let i_set = 0.5 * $ib0
alter @iref[dc] = $&i_set
ac dec 50 1 10k
let g = db(v(out) / v(in))
meas ac g_10 find g at=10
let ref = g_10 - 3.0103
meas ac f_half when g = ref
set f_half = $&f_half

let i_set = 1 * $ib0
alter @iref[dc] = $&i_set
ac dec 50 1 10k
let g = db(v(out) / v(in))
meas ac g_10 find g at=10
let ref = g_10 - 3.0103
meas ac f_one when g = ref
set f_one = $&f_one

let i_set = 2 * $ib0
alter @iref[dc] = $&i_set
ac dec 50 1 10k
let g = db(v(out) / v(in))
meas ac g_10 find g at=10
let ref = g_10 - 3.0103
meas ac f_two when g = ref
set f_two = $&f_two

let i_set = 4 * $ib0
alter @iref[dc] = $&i_set
ac dec 50 1 10k
let g = db(v(out) / v(in))
meas ac g_10 find g at=10
let ref = g_10 - 3.0103
meas ac f_four when g = ref
set f_four = $&f_four

let e_half = 100 * ($f_half / (0.5 * $f_one) - 1)
let e_two = 100 * ($f_two / (2 * $f_one) - 1)
let e_four = 100 * ($f_four / (4 * $f_one) - 1)
let tune_err_pct = abs(e_half)
if abs(e_two) > tune_err_pct
  let tune_err_pct = abs(e_two)
end
if abs(e_four) > tune_err_pct
  let tune_err_pct = abs(e_four)
end
print e_half e_two e_four tune_err_pct
.endc
.end
