* ----------------------------------------------------------------------
* standin.spice  Preamp model with a scaled Miller unit and an output pole
* ----------------------------------------------------------------------

* The model's core drives its own copy of the load, and a buffer feeds
* OUT through rpole, so OUT carries the core's response times one pole
* at 1 / (2 pi rpole cload).
.subckt ecg_preamp VDDA VSS INP INN OUT IBIAS  params: kc=1 rpole=1
Ncore  VDDA VSS INP INN core IBIAS  ecg_preamp_core  camimc={kc * camimc} cpmimc={kc * cpmimc}
.model ecg_preamp_core ecg_preamp
Ccore  core VSS  {cload}
Ebuf   buf VSS   core VSS 1
Rpole  buf OUT   {rpole}
.ends ecg_preamp
