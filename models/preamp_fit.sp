* Extracted preamp's node voltages for the model's table
.include "run.sp"

* ---- Supply, reference and load
Vdd    vdda 0     {vdd}
Iref   ibias 0    {ibias}
Cl     out 0      {cload}
XDUT   vdda 0 inp inn out ibias  ecg_preamp

* ---- Differential drive about VCM
Vcm    cm 0       dc {vcm} ac 0
Vpos   inp cm     dc 0 ac 0.5
Vneg   cm ref     dc 0 ac 0.5

* ---- DC servo, as in the open-loop testbench
Ghold  0 hold     out ref 1
Rhold  hold 0     1
Chold  hold 0     1T
Ehold  inn ref    hold 0 1

.control
* ---- Operating point
op
let n1_level = v(xdut.n1)
let dm_level = v(xdut.dm)
let vos_sys  = v(out) - v(inp)
let vsg_ref  = v(vdda) - v(ibias)
let iq       = -i(vdd)
print n1_level dm_level vos_sys vsg_ref iq

* ---- Slope of the reference at 10 % more current
* A vector lives in the plot of the analysis that made it, so the
* nominal current is kept in a variable to be set back after the op.
let ibias_nom = @iref[dc]
let ibias_up  = 1.1 * ibias_nom
set ibias_nom = $&ibias_nom
alter iref dc = $&ibias_up
op
let vsg_up = v(vdda) - v(ibias)
print vsg_up
alter iref dc = $ibias_nom

* ---- Node voltages against the drive
ac dec 20 10m 1Meg
let vid = v(inp) - v(inn)
wrdata fit.txt vid v(xdut.n1) v(xdut.dm) v(out)
.endc
.end
