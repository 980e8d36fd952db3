* noise.sp  Filter output noise, 0.05 Hz to 150 Hz
* ----------------------------------------------------------------------

* ---- Supply, reference, input and load
Vdd    vdda 0     {vdd}
Iref   vdda ibias {ibias}
Vin    in 0       dc {vcm} ac 1
Cl     out 0      1p
XDUT   vdda 0 in out ibias  gmc_lpf4

.control
* ngspice integrates only up to the last point of its grid. At 65 points
* a decade from 0.05 Hz that point lies at 149.93 Hz, where other counts
* stop up to 2 Hz short. sqrnoise is unset because it would give the
* total in V^2 and the density in V^2/Hz.
unset sqrnoise
noise v(out) vin dec 65 0.05 150

* ---- Totals of the integrated plot
let noise_out_uvrms = 1e6 * noise2.onoise_total
print noise_out_uvrms

* ---- Density at 10 Hz, log-log between its neighbours
setplot noise1
let below = length(frequency) * mean(frequency le 10) - 1
let f_lo = frequency[below]
let f_hi = frequency[below + 1]
let d_lo = onoise_spectrum[below]
let d_hi = onoise_spectrum[below + 1]
let slope = ln(d_hi / d_lo) / ln(f_hi / f_lo)
let noise_10hz_nv = 1e9 * d_lo * exp(slope * ln(10 / f_lo))
print noise_10hz_nv
wrdata noise.txt onoise_spectrum
.endc
.end
