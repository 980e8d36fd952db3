* Stage poles against equation (1) of the reference paper, schematic only
* The chain of benches/stage_chain.spice, with the gm of each stage
* device read from the operating point, which only the schematic
* (signoff sim --schematic) names. Each device has two fingers, X?1 and
* X?2 in the stage.
.include $ROOT/benches/stage_chain.spice
.include $ROOT/benches/groups.spice

* ---- Supply, input, chain and group meter
Vdd    vdda 0     {vdd}
Vin    in 0       dc {vcm} ac 1
XA     in vdda sr sf xr xf  stage_chain
XG     cap_groups

.control
op
let gmn_r = @m.xa.xr.xn1.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xa.xr.xn2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmp_r = @m.xa.xr.xp1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xa.xr.xp2.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gmn_f = @m.xa.xf.xn1.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xa.xf.xn2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmp_f = @m.xa.xf.xp1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xa.xf.xp2.msky130_fd_pr__pfet_g5v0d10v5[gm]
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
let c_r = abs(imag(i(v.xg.vc1))) / (2 * pi * frequency)
let c_f = abs(imag(i(v.xg.vc2))) / (2 * pi * frequency)
let eq1_r = 1 / (2 * pi * (1 / $gmn_r + 1 / $gmp_r) * real(c_r[0]))
let eq1_f = 1 / (2 * pi * (1 / $gmn_f + 1 / $gmp_f) * real(c_f[0]))
let eq1_ratio_r = f_r / eq1_r
let eq1_ratio_f = f_f / eq1_f
print eq1_r eq1_f eq1_ratio_r eq1_ratio_f
.endc
.end
