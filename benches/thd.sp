* Filter THD at 4 mVpp and 20 Hz, after extraction
* A 2 mV sine rides on VCM at 20 Hz. After 4 periods for the poles to
* settle, the Fourier components of v(out) at 20 Hz and its harmonics 2
* to 5 are taken over 4 whole periods on a uniform grid of 1000 points a
* period, and thd_pct is the root sum of squares of harmonics 2 to 5 over
* the fundamental, in percent.

* ---- Supply, reference, input and load
Vdd    vdda 0     {vdd}
Iref   vdda ibias {ibias}
Vin    in 0       dc {vcm} sin({vcm} 2m 20)
Cl     out 0      1p
XDUT   vdda 0 in out ibias  gmc_lpf4

.control
tran 50u 0.4 0 50u
linearize v(out)
let w = (time ge 0.2 - 25u) * (time lt 0.4 - 25u)
let n = mean(w)
let h = vector(5)
let k = 1
while k le 5
  let re = mean(v(out) * cos(2 * pi * 20 * k * time) * w) / n
  let im = mean(v(out) * sin(2 * pi * 20 * k * time) * w) / n
  let h[k - 1] = 2 * sqrt(re * re + im * im)
  let k = k + 1
end
let h1 = h[0]
let thd_pct = 100 * sqrt(h[1] * h[1] + h[2] * h[2] + h[3] * h[3] + h[4] * h[4]) / h[0]
print h1 thd_pct
.endc
.end
