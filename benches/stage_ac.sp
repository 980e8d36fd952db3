* Rise and fall stages after extraction, fed by their mirrors and loaded by their capacitor groups
* The chain is that of the filter: IBIAS into the NMOS mirror, whose
* third output feeds the PMOS mirror; the PMOS mirror's first output
* sources the rise stage, the NMOS mirror's first output sinks the fall
* stage, and the fall stage takes the rise stage's output as its input.
* Groups T1 and T2 of the filter array load X of the rise and the fall
* stage; a second array, all pins driven, gives the groups' capacitance.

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
let i_r = i(Vir)
let i_f = i(Vif)
let level_r = v(xr) - v(in)
let level_f = v(xr) - v(xf)
let head_r = v(vdda) - v(xr)
let rise_in = v(in)
let rise_x = v(xr)
let rise_s = v(sr)
let fall_in = v(xr)
let fall_x = v(xf)
let fall_s = v(sf)
let fall_vdda = v(vdda)
print rise_in rise_x rise_s fall_in fall_x fall_s fall_vdda
print i_r i_f level_r level_f head_r
ac dec 40 0.1 100k
let g_r = db(v(xr) / v(in))
let g_f = db(v(xf) / v(xr))
let gain_r = g_r[0]
let gain_f = g_f[0]
let ref_r = g_r[0] - 3.0103
let ref_f = g_f[0] - 3.0103
meas ac f_r when g_r = ref_r
meas ac f_f when g_f = ref_f
let c_r = abs(imag(i(Vc1))) / (2 * pi * frequency) * 1e12
let c_f = abs(imag(i(Vc2))) / (2 * pi * frequency) * 1e12
let c_r1 = real(c_r[0])
let c_f1 = real(c_f[0])
let gain_dev = abs(gain_r)
if abs(gain_f) > gain_dev
  let gain_dev = abs(gain_f)
end
print gain_r gain_f gain_dev c_r1 c_f1
.endc
.end
