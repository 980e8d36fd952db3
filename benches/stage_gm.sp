* Stage poles against equation (1) of the reference paper, schematic only
* The netlist of stage_ac.sp, with the gm of each stage device read from
* the operating point, which only the schematic (signoff sim --schematic)
* names. Each device has two fingers, X?1 and X?2 in the stage.

* ---- Supply, bias and input
Vdd    vdda 0     {vdd}
Ib     vdda nin   {ibias}
Vin    in 0       dc {vcm} ac 1

* ---- Mirrors; their spare outputs sit at working voltages
XN     nin mf n2 feed 0   mirror_n_filter
XP     feed mr p2 vdda    mirror_p_filter
Vn2    n2 0       {vcm}
Vp2    p2 0       {vdd - 1.0}

* ---- Stages, each through a current meter to its mirror output
XR     in xr 0 sr         stage_rise_filter
XF     xr xf vdda sf      stage_fall_filter
Vir    mr xr      0
Vif    xf mf      0

* ---- Loads, and a second array that measures the groups
XC     xr xf t3 t3 0      caparray_filter
Vt3    t3 0       0
XM     c1 c2 c3 c4 0      caparray_filter
Vc1    c1 0       dc 0 ac 1
Vc2    c2 0       dc 0 ac 1
Vc3    c3 0       dc 0 ac 1
Vc4    c4 0       dc 0 ac 1

.control
op
let gmn_r = @m.xr.xn1.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xr.xn2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmp_r = @m.xr.xp1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xr.xp2.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gmn_f = @m.xf.xn1.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xf.xn2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmp_f = @m.xf.xp1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xf.xp2.msky130_fd_pr__pfet_g5v0d10v5[gm]
print gmn_r gmp_r gmn_f gmp_f
set gmn_r = $&gmn_r
set gmp_r = $&gmp_r
set gmn_f = $&gmn_f
set gmp_f = $&gmp_f
ac dec 40 0.1 100k
let g_r = db(v(xr) / v(in))
let g_f = db(v(xf) / v(xr))
let ref_r = g_r[0] - 3.0103
let ref_f = g_f[0] - 3.0103
meas ac f_r when g_r = ref_r
meas ac f_f when g_f = ref_f
let c_r = abs(imag(i(Vc1))) / (2 * pi * frequency)
let c_f = abs(imag(i(Vc2))) / (2 * pi * frequency)
let eq1_r = 1 / (2 * pi * (1 / $gmn_r + 1 / $gmp_r) * real(c_r[0]))
let eq1_f = 1 / (2 * pi * (1 / $gmn_f + 1 / $gmp_f) * real(c_f[0]))
let eq1_ratio_r = f_r / eq1_r
let eq1_ratio_f = f_f / eq1_f
print eq1_r eq1_f eq1_ratio_r eq1_ratio_f
.endc
.end
