* Filter 20 mVpp transient at 10 Hz and at the ac corner, after extraction
* The deck's own ac run finds f3db_hz as benches/ac.sp does; then a
* 10 mV sine rides on VCM at 10 Hz and at f3db_hz in turn. Each output
* amplitude is the Fourier component at the sine's frequency over whole
* periods, taken after the poles have settled, and corner_err_db is the
* distance of their ratio from -3.0103 dB.

* ---- Supply, reference, input and load
Vdd    vdda 0     {vdd}
Iref   vdda ibias {ibias}
Vin    in 0       dc {vcm} ac 1 sin({vcm} 10m 10)
Cl     out 0      1p
XDUT   vdda 0 in out ibias  gmc_lpf4

.control
op
let vcm_in = v(in)
set vcm_v = $&vcm_in
ac dec 50 1 10k
let g = db(v(out) / v(in))
meas ac g_10 find g at=10
let ref = g_10 - 3.0103
meas ac f3db_hz when g = ref
set fc = $&f3db_hz

* each run: 4 periods to settle, then 4 whole periods on a uniform
* grid of 400 points a period; control vectors live in one plot, so the
* figures pass between runs as variables
alter @vin[sin] = [ $vcm_v 0.01 10 ]
tran 0.25m 0.8 0 0.25m
linearize v(out)
let w = (time ge 0.4 - 0.125m) * (time lt 0.8 - 0.125m)
let re = mean(v(out) * cos(2 * pi * 10 * time) * w) / mean(w)
let im = mean(v(out) * sin(2 * pi * 10 * time) * w) / mean(w)
let amp_10 = 2 * sqrt(re * re + im * im)
set pass_amp = $&amp_10

alter @vin[sin] = [ $vcm_v 0.01 $fc ]
let tstep = 1 / (400 * $fc)
let tstop = 8 / $fc
tran $&tstep $&tstop 0 $&tstep
linearize v(out)
let tstep = 1 / (400 * $fc)
let w = (time ge 4 / $fc - tstep / 2) * (time lt 8 / $fc - tstep / 2)
let re = mean(v(out) * cos(2 * pi * $fc * time) * w) / mean(w)
let im = mean(v(out) * sin(2 * pi * $fc * time) * w) / mean(w)
let amp_corner = 2 * sqrt(re * re + im * im)

let ratio_db = 20 * log10(amp_corner / $pass_amp)
let corner_err_db = abs(ratio_db + 3.0103)
print ratio_db corner_err_db
.endc
.end
