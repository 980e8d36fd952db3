* Rise and fall stages after extraction, fed by their mirrors and loaded by their capacitor groups
* One chain of benches/stage_chain.spice, and a second array that
* measures the groups' capacitance.
.include $ROOT/benches/stage_chain.spice
.include $ROOT/benches/groups.spice

* ---- Supply, input, chain and group meter
Vdd    vdda 0     {vdd}
Vin    in 0       dc {vcm} ac 1
XA     in vdda sr sf xr xf  stage_chain
XG     cap_groups

.control
op
let i_r = i(v.xa.vir)
let i_f = i(v.xa.vif)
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
let c_r = abs(imag(i(v.xg.vc1))) / (2 * pi * frequency) * 1e12
let c_f = abs(imag(i(v.xg.vc2))) / (2 * pi * frequency) * 1e12
let c_r1 = real(c_r[0])
let c_f1 = real(c_f[0])
let gain_dev = abs(gain_r)
if abs(gain_f) > gain_dev
  let gain_dev = abs(gain_f)
end
print gain_r gain_f gain_dev c_r1 c_f1
.endc
.end
