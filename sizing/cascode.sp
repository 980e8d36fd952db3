* Fall stage's VDDA ripple with its follower's cascode, schematic probe
* A rise stage from IN feeds a fall stage, both from their SPICE views,
* with ideal current sources and ideal capacitors. Only the fall stage's
* rail carries the ripple. run.sp holds the models, .temp, the parameters
* vdd, vcm, istage and cstage, and the subcircuits stage_rise and
* stage_fall.
.include "run.sp"

* ---- Supplies and input
Vdd   vdda 0   dc {vdd} ac 1
Vcl   vcl 0    dc {vdd}
Vin   in 0     dc {vcm} ac 0

* ---- Rise stage on the clean supply, fall stage on the rippled one
I1    vcl x1   {istage}
XR    in x1 vcl 0 s1    stage_rise
C1    x1 0     {cstage}
XF    x1 x2 vdda 0 s2   stage_fall
I2    x2 0     {istage}
C2    x2 0     {cstage}

.control
op
let level = v(x1) - v(x2)
let head  = v(vdda) - v(s2)
print level head
ac dec 20 1 10k
let ripple = db(v(x2))
meas ac ripple_100 find ripple at=100
meas ac ripple_1k find ripple at=1000
alter Vdd acmag = 0
alter Vin acmag = 1
ac dec 20 1 10k
let gain = db(v(x2) / v(x1))
meas ac gain_1 find gain at=1
.endc
.end
