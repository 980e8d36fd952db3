* noise.sp  Preamp input-referred noise, 0.05 Hz to 150 Hz
* ----------------------------------------------------------------------

* ---- Supply, reference, input and load
Vdd    vdda 0     {vdd}
Iref   ibias 0    {ibias}
Vin    inp 0      dc {vcm} ac 1
Cl     out 0      {cload}
XDUT   vdda 0 inp out out ibias  ecg_preamp

.control
* ngspice integrates only up to the last point of its grid. At 65 points
* a decade from 0.05 Hz that point lies at 149.93 Hz, 0.05 % short of
* the band. sqrnoise is unset because it would give the totals in V^2.
unset sqrnoise
noise v(out) Vin dec 65 0.05 150

* ---- Totals of the integrated plot
* Each noise analysis writes its totals to a plot of its own, so the
* deck fails unless its one analysis wrote them to noise2.
strcmp elsewhere $curplot noise2
if $elsewhere ne 0
  echo "Error: noise: the totals lie in $curplot, not in noise2"
  quit 1
end
let noise_uvrms = 1e6 * noise2.inoise_total
print noise_uvrms

* ---- Input-referred spectrum for the post
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
