* Filter supply current after extraction, IN at VCM
* IBIAS is sunk from VDDA by the bench's reference, so the current of
* Vdd alone already carries it; iq_na is that current in nA.

* ---- Supply, reference, input and load
Vdd    vdda 0     {vdd}
Iref   vdda ibias {ibias}
Vin    in 0       dc {vcm}
Cl     out 0      1p
XDUT   vdda 0 in out ibias  gmc_lpf4

.control
op
let iq_na = -i(Vdd) * 1e9
print iq_na
.endc
.end
