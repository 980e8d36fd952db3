* va_ol.sp  Preamp's Verilog-A model beside the extracted preamp, open loop
* ----------------------------------------------------------------------

* ---- Extracted preamp, under the servo of the open-loop testbench
Vdd    vdda 0     {vdd}
Iref   ibias 0    {ibias}
Cl     out 0      {cload}
XDUT   vdda 0 inp inn out ibias  ecg_preamp
Ghold  0 hold     out ref 1
Rhold  hold 0     1
Chold  hold 0     1T
Ehold  inn ref    hold 0 1

* ---- Model, on its own supply, reference, load and servo
* The model's Miller units read the corner's MIM parameters as the
* kit's cap_mim_m3_1 does.
Vddm   vddm 0     {vdd}
Irefm  ibiasm 0   {ibias}
Clm    outm 0     {cload}
NVA    vddm 0 inp innm outm ibiasm  ecg_preamp_va  camimc={camimc} cpmimc={cpmimc} dwc={(m3_dw + tol_m3) * 1e6}
.model ecg_preamp_va ecg_preamp
Gholdm 0 holdm    outm ref 1
Rholdm holdm 0    1
Choldm holdm 0    1T
Eholdm innm ref   holdm 0 1

* ---- Test currents into OUT, off until the output resistance is read
Iout   0 out      dc 0 ac 0
Ioutm  0 outm     dc 0 ac 0

* ---- Shared differential drive about VCM
Vcm    cm 0       dc {vcm} ac 0
Vpos   inp cm     dc 0 ac 0.5
Vneg   cm ref     dc 0 ac 0.5

.control
* ---- Levels
op
let va_iq_pct   = 100 * (i(vddm) / i(vdd) - 1)
let va_vbias_mv = 1000 * (v(ibiasm) - v(ibias))
let va_vos_uv   = 1e6 * (v(outm) - v(out))
print va_iq_pct va_vbias_mv va_vos_uv

* ---- Responses
ac dec 50 1 1Meg
let g_ext  = v(out) / (v(inp) - v(inn))
let g_va   = v(outm) / (v(inp) - v(innm))
let m_ext  = mag(g_ext)
let db_ext = db(g_ext)
let db_va  = db(g_va)
let ph_ext = 180 / pi * cph(g_ext)
let ph_va  = 180 / pi * cph(g_va)
wrdata va_ol.txt db_ext db_va ph_ext ph_va

* ---- Unity-gain crossing of the extracted preamp
* log-log between its neighbours; the gain must pass unity once
let points = length(m_ext)
let above  = points * mean(m_ext ge 1)
if above lt 1
  echo "Error: va_ol: the extracted gain is below unity at 1 Hz"
  quit 1
end
if above ge points
  echo "Error: va_ol: the extracted gain is still above unity at 1 MHz"
  quit 1
end
let k = above - 1
if vecmin(m_ext[0, k]) lt 1
  echo "Error: va_ol: the extracted gain passes unity more than once"
  quit 1
end
let f_lo = real(frequency[k])
let f_hi = real(frequency[k + 1])
let t    = ln(m_ext[k]) / ln(m_ext[k] / m_ext[k + 1])
let ugf  = f_lo * exp(t * ln(f_hi / f_lo))

* ---- Differences
* gain up to the crossing, phase at it
let below            = real(frequency) le ugf
let va_gain_dev_db   = vecmax(abs(db_va - db_ext) * below)
let dph_lo           = ph_va[k] - ph_ext[k]
let dph_hi           = ph_va[k + 1] - ph_ext[k + 1]
let va_phase_dev_deg = abs(dph_lo + t * (dph_hi - dph_lo))
let ugf_khz          = 1e-3 * ugf
print ugf_khz va_gain_dev_db va_phase_dev_deg

* ---- Model's own crossing, against the extracted one
let m_va = mag(g_va)
let above_va = points * mean(m_va ge 1)
if above_va lt 1 or above_va ge points
  echo "Error: va_ol: the model's gain does not cross unity between 1 Hz and 1 MHz"
  quit 1
end
let j         = above_va - 1
let t_va      = ln(m_va[j]) / ln(m_va[j] / m_va[j + 1])
let ugf_va    = real(frequency[j]) * exp(t_va * ln(real(frequency[j + 1]) / real(frequency[j])))
let va_ugf_pct = 100 * (ugf_va / ugf - 1)
let pm_ext    = 180 + ph_ext[k] + t * (ph_ext[k + 1] - ph_ext[k])
let pm_va     = 180 + ph_va[j] + t_va * (ph_va[j + 1] - ph_va[j])
let va_pm_dev_deg = pm_va - pm_ext
print va_ugf_pct va_pm_dev_deg

* ---- Output resistance
* A unit current into OUT at 10 mHz, inputs still, reads the second
* stage's output resistance: the servo's loop gain and the path through
* CC are both far below 1 % there.
alter vpos ac = 0
alter vneg ac = 0
alter iout ac = 1
alter ioutm ac = 1
ac lin 1 10m 10m
let rout_ext_mohm = 1e-6 * mag(v(out))
let rout_va_mohm  = 1e-6 * mag(v(outm))
let va_rout_pct   = 100 * (rout_va_mohm / rout_ext_mohm - 1)
print rout_ext_mohm rout_va_mohm va_rout_pct
.endc
.end
