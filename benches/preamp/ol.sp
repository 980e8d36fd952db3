* ol.sp  Preamp open-loop gain, unity-gain frequency and phase margin
* ----------------------------------------------------------------------

* ---- Supply, reference and load
Vdd    vdda 0     {vdd}
Iref   ibias 0    {ibias}
Cl     out 0      {cload}
XDUT   vdda 0 inp inn out ibias  ecg_preamp

* ---- Differential drive about VCM
Vcm    cm 0       dc {vcm} ac 0
Vpos   inp cm     dc 0 ac 0.5
Vneg   cm ref     dc 0 ac 0.5

* ---- DC servo
* INN sits at REF plus OUT - REF low-passed at 0.16 pHz (1 Ohm, 1 TF),
* which holds OUT on INN at DC. The servo's loop gain at 10 mHz is below
* 0.2 % for up to 160 dB of amplifier gain, and the gain is taken
* between the pins, so what the servo leaves there is counted. A 1 TH
* inductor with 1 F in its place lost the solution above about 100 kHz,
* where its impedance outgrows double precision against the capacitor.
Ghold  0 hold     out ref 1
Rhold  hold 0     1
Chold  hold 0     1T
Ehold  inn ref    hold 0 1

.control
ac dec 100 10m 100Meg
let gain = v(out) / (v(inp) - v(inn))
let gain_db = db(gain)
let gain_mag = mag(gain)
let phase_deg = 180 / pi * cph(gain)

* ---- Sense of the gain
if real(gain[0]) le 0
  echo "Error: ol: the gain at 10 mHz is negative, so INP and INN act the wrong way round"
  quit 1
end

* ---- Gain at 1 Hz
meas ac a0_db find gain_db at=1

* ---- Unity-gain crossing, log-log between its neighbours
* The count of points at or above unity gives the crossing's index only
* when the magnitude passes unity once, and the checks stop the deck
* otherwise.
let points = length(gain_mag)
let above = points * mean(gain_mag ge 1)
if above lt 1
  echo "Error: ol: the gain is below unity at 10 mHz"
  quit 1
end
if above ge points
  echo "Error: ol: the gain is still above unity at 100 MHz"
  quit 1
end
let k = above - 1
if vecmin(gain_mag[0, k]) lt 1
  echo "Error: ol: the gain passes unity more than once"
  quit 1
end
let f_lo = real(frequency[k])
let f_hi = real(frequency[k + 1])
let g_lo = gain_mag[k]
let g_hi = gain_mag[k + 1]
let t = ln(g_lo) / ln(g_lo / g_hi)
let ugf_khz = 1e-3 * f_lo * exp(t * ln(f_hi / f_lo))
let pm_deg = 180 + phase_deg[k] + t * (phase_deg[k + 1] - phase_deg[k])
print ugf_khz pm_deg
.endc
.end
