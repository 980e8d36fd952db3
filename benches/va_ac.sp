* Verilog-A model of the filter beside the extracted filter, 1 pF on each OUT

* ---- Extracted filter
Vdd    vdda  0      {vdd}
Iref   vdda  ibias  {ibias}
Cl     out   0      1p
XDUT   vdda  0 in out ibias  gmc_lpf4

* ---- Model, on its own supply and reference
* The model's MIM unit reads the corner's parameters as the kit's
* cap_mim_m3_1 does, so its capacitance follows the cap corner.
Vddm   vddm  0      {vdd}
Irefm  vddm  ibiasm {ibias}
Clm    outm  0      1p
NVA    vddm  0 in outm ibiasm  gmc_lpf4_va  camimc={camimc} cpmimc={cpmimc} dwc={(m3_dw + tol_m3) * 1e6}
.model gmc_lpf4_va gmc_lpf4

* ---- Shared input
Vin    in    0      dc {vcm} ac 1

.control
op
let iq_ext      = -i(Vdd)
let iq_va       = -i(Vddm)
let va_iq_pct   = 100 * (iq_va / iq_ext - 1)
let va_vbias_mv = 1000 * (v(ibiasm) - v(ibias))
let va_out_mv   = 1000 * (v(outm) - v(out))
print va_iq_pct va_vbias_mv va_out_mv

* magnitude difference where the extracted response lies above -60 dB;
* below it the coupling between the array's groups sets the response,
* and the model carries none
ac dec 50 1 2k
let g_ext     = db(v(out))
let g_va      = db(v(outm))
wrdata va_ac.txt g_ext g_va
let inside    = g_ext ge -60
let va_dev_db = vecmax(abs(g_va - g_ext) * inside)
let f_last    = vecmax(frequency * inside)
print va_dev_db f_last

* f-3dB of each, 3.01 dB below its own 10 Hz gain
meas ac ge_10 find g_ext at=10
meas ac gv_10 find g_va at=10
let ref_ext = ge_10 - 3.0103
let ref_va  = gv_10 - 3.0103
meas ac f_ext when g_ext = ref_ext
meas ac f_va  when g_va = ref_va
let va_f3db_pct = 100 * (f_va / f_ext - 1)
print va_f3db_pct
.endc
.end
