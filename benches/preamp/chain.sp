* chain.sp  Preamp at a gain of 20 in front of the filter
* ----------------------------------------------------------------------

* ---- Supply and references
* The filter takes its own reference current, that of its specification
* table, because the corner's ibias is the preamp's.
Vdd    vdda 0     {vdd}
Iref   ibias 0    {ibias}
Iflt   vdda fbias 10n
Vref   ref 0      dc {vcm}

* ---- Chain
* The preamp has no VCM port, so its feedback divider returns to a bench
* source at VCM. Its 5 pF load stands for the wiring between the blocks.
Vin    inp ref    dc 0 ac 1
Rg     inn ref    10k
Rf     pout inn   190k
Cw     pout 0     {cload}
XPRE   vdda 0 inp inn pout ibias  ecg_preamp
XFLT   vdda 0 pout out fbias  gmc_lpf4
Cl     out 0      1p

* ---- Filter alone, for the cross-check
Iflt2  vdda fbias2 10n
Vin2   in2 0      dc {vcm} ac 1
XFLT2  vdda 0 in2 out2 fbias2  gmc_lpf4
Cl2    out2 0     1p

.control
op
let in_dev_mv = 1e3 * (v(pout) - v(ref))
let out_dev_mv = 1e3 * (v(out) - v(ref))
print in_dev_mv out_dev_mv

* ---- Gain at 10 Hz and corner
ac dec 50 1 10k
let g = db(v(out) / v(inp, ref))
meas ac gain_10hz_db find g at=10
let edge = gain_10hz_db - 3.0103
meas ac f3db_hz when g = edge
strcmp elsewhere $curplot ac1
if $elsewhere ne 0
  echo "Error: chain: the response lies in $curplot, not in ac1"
  quit 1
end

* ---- Noise of the chain referred to INP
* Every noise analysis writes its totals to a plot of its own, so the
* totals of the three analyses are read by name and the deck fails when
* a plot is not where it is expected. ngspice integrates up to the last
* point of its grid, which lies at 149.93 Hz at 65 points a decade.
unset sqrnoise
noise v(out) vin dec 65 0.05 150
strcmp elsewhere $curplot noise2
if $elsewhere ne 0
  echo "Error: chain: the chain's totals lie in $curplot, not in noise2"
  quit 1
end

* ---- Preamp's share, referred to INP
noise v(pout) vin dec 65 0.05 150
strcmp elsewhere $curplot noise4
if $elsewhere ne 0
  echo "Error: chain: the preamp's totals lie in $curplot, not in noise4"
  quit 1
end

* ---- Filter's output noise alone
noise v(out2) vin2 dec 65 0.05 150
strcmp elsewhere $curplot noise6
if $elsewhere ne 0
  echo "Error: chain: the filter's totals lie in $curplot, not in noise6"
  quit 1
end

* ---- Root sum of squares against the chain
let noise_uvrms = 1e6 * noise2.inoise_total
let pre_uvrms = 1e6 * noise4.inoise_total
let flt_out_uvrms = 1e6 * noise6.onoise_total
let gain_10hz = 10 ^ (ac1.gain_10hz_db / 20)
let rss_uvrms = sqrt(pre_uvrms ^ 2 + (flt_out_uvrms / gain_10hz) ^ 2)
let rss_dev_pct = 100 * (noise_uvrms - rss_uvrms) / rss_uvrms
print noise_uvrms pre_uvrms flt_out_uvrms rss_uvrms rss_dev_pct
.endc
.end
