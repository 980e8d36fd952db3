* Rise and fall 2gm-C stages in cascade, schematic cross-check
* Ideal current sources feed the stages and ideal capacitors load them,
* for this check of equation (1) only. Each device has its bulk on its
* stage's S. run.sp holds the models, .temp and the parameters w_n, l_n,
* w_p, l_p, istage, cstage, vdd and vcm.
.include "run.sp"

* ---- Supply and input
Vdd   vdda 0  {vdd}
Vin   in 0    dc {vcm} ac 1

* ---- Rise stage: source into X1, NMOS diode to S1, PMOS follower
I1    vdda x1  {istage}
XN1   x1 x1 s1 s1    sky130_fd_pr__nfet_g5v0d10v5  w={w_n} l={l_n}
XP1   0 in s1 s1     sky130_fd_pr__pfet_g5v0d10v5  w={w_p} l={l_p}
C1    x1 0     {cstage}

* ---- Fall stage: NMOS follower from X1, PMOS diode to X2, sink out
XN2   vdda x1 s2 s2  sky130_fd_pr__nfet_g5v0d10v5  w={w_n} l={l_n}
XP2   x2 x2 s2 s2    sky130_fd_pr__pfet_g5v0d10v5  w={w_p} l={l_p}
I2    x2 0     {istage}
C2    x2 0     {cstage}

.control
op
print v(x1) v(s1) v(x2) v(s2)
print @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[gm]
print @m.xn2.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xp2.msky130_fd_pr__pfet_g5v0d10v5[gm]
ac dec 200 1 100k
let rise = db(v(x1) / v(in))
let fall = db(v(x2) / v(x1))
let rise_ref = rise[0] - 3.0103
let fall_ref = fall[0] - 3.0103
meas ac f_rise when rise = rise_ref
meas ac f_fall when fall = fall_ref
print rise[0] fall[0]
.endc
.end
