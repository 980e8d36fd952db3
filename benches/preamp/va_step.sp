* va_step.sp  Slew of the preamp's model and the extracted preamp in unity gain
* ----------------------------------------------------------------------

* ---- Extracted preamp, OUT on INN
Vdd    vdda 0     {vdd}
Iref   ibias 0    {ibias}
Cl     out 0      {cload}
XDUT   vdda 0 inp out out ibias  ecg_preamp

* ---- Model, on its own supply, reference and load
Vddm   vddm 0     {vdd}
Irefm  ibiasm 0   {ibias}
Clm    outm 0     {cload}
NVA    vddm 0 inp outm outm ibiasm  ecg_preamp_va  camimc={camimc} cpmimc={cpmimc} dwc={(m3_dw + tol_m3) * 1e6}
.model ecg_preamp_va ecg_preamp

* ---- Shared 0.5 V step on INP at 10 us
Vin    inp 0      pulse({vcm} {vcm + 0.5} 10u 10n 10n 1 2)

.control
tran 20n 60u

* ---- Slope between 20 % and 80 % of the step
* levels from each output's start, since control lines see no params
let e20 = v(out)[0] + 0.1
let e80 = v(out)[0] + 0.4
let m20 = v(outm)[0] + 0.1
let m80 = v(outm)[0] + 0.4
meas tran t20_ext when v(out) = e20 rise=1
meas tran t80_ext when v(out) = e80 rise=1
meas tran t20_va  when v(outm) = m20 rise=1
meas tran t80_va  when v(outm) = m80 rise=1
let slew_ext_vus = 0.3e-6 / (t80_ext - t20_ext)
let slew_va_vus  = 0.3e-6 / (t80_va - t20_va)
let va_slew_pct  = 100 * (slew_va_vus / slew_ext_vus - 1)
print slew_ext_vus slew_va_vus va_slew_pct
.endc
.end
