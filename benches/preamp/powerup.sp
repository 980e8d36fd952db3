* powerup.sp  Preamp power-up with a reference of real compliance
* ----------------------------------------------------------------------

* ---- Supply ramp and reference
* IBIAS is sunk by a 1 : 1 NMOS mirror whose diode a resistor feeds from
* VDDA. 2.43 V is VDDA less the diode's 0.87 V at tt, 27 C, so the
* reference sinks {ibias} there (0.507 uA at 0.5 uA). It follows VDDA and
* the NMOS threshold elsewhere: 0.434 uA at ss, 3.0 V, 0 C and 0.585 uA
* at ff, 3.6 V, 70 C.
Vdd    vdda 0     dc {vdd} pwl(0 0 100u {vdd})
Rref   vdda gr    {2.43 / ibias}
XRD    gr gr 0 0       sky130_fd_pr__nfet_g5v0d10v5  w=4 l=4
XR     ibias gr 0 0    sky130_fd_pr__nfet_g5v0d10v5  w=4 l=4

* ---- Input and load
Vin    inp 0      {vcm}
Cl     out 0      {cload}
XDUT   vdda 0 inp out out ibias  ecg_preamp

* ---- Operating point, then the ramp
.options savecurrents interp
.control
set filetype = ascii
op
write op.raw
tran 2u 400u 0 1u
write tran.raw
.endc
.end
