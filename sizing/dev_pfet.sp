* Operating point and gate-referred noise of one sky130_fd_pr__pfet_g5v0d10v5
.include "run.sp"

* ---- Rail; the device's source and bulk sit on it
Vtop  top 0   3.3

* ---- Device at vds below the rail, its drain current sensed for the noise
Vg    top g   dc 0 ac 1
Vd    top d   {vds}
X1    d g top top  sky130_fd_pr__pfet_g5v0d10v5  w={w} l={l}
H1    sense 0 Vd 1

* ---- The wanted current, as a value the control script can read
Iset  iset 0  {i0}
Rset  iset 0  1

* The gate voltage that carries i0 is found on a sweep and not by a
* servo, which at 70 C can settle on the gate-induced leakage of a
* device that is off.
.control
dc Vg 0 2.5 0.5m
let id = abs(i(Vd))
let i_set = @iset[dc]
meas dc vgs when id = i_set rise=1
alter @vg[dc] = $&vgs
op
print vgs
print @m.x1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.x1.msky130_fd_pr__pfet_g5v0d10v5[gds]
print @m.x1.msky130_fd_pr__pfet_g5v0d10v5[cgg] @m.x1.msky130_fd_pr__pfet_g5v0d10v5[cdd]
noise v(sense) Vg dec 65 0.05 150
setplot noise2
let gate_noise = inoise_total
print gate_noise
.endc
.end
