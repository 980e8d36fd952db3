* Filter ac response after extraction, 1 pF on OUT
* IBIAS is sunk from VDDA by the bench's reference and IN sits at VCM.
* f3db_hz is where the gain falls 3.01 dB below its 10 Hz value, and
* atten_2k_db the gain at 10 Hz over the gain at 2 kHz. A second filter
* array meters the groups' capacitance (c_1 to c_4, pF) for the hand
* prediction, and each stage's source and the PMOS mirror's rail are
* printed for the well check. The response from IN to OUT in dB is
* written to ac.txt for the datasheet.
.include $ROOT/benches/groups.spice

* ---- Supply, reference, input and load
Vdd    vdda 0     {vdd}
Iref   vdda ibias {ibias}
Vin    in 0       dc {vcm} ac 1
Cl     out 0      1p
XDUT   vdda 0 in out ibias  gmc_lpf4
XG     cap_groups

.control
op
let s1_s = v(xdut.s1)
let s2_s = v(xdut.s2)
let s3_s = v(xdut.s3)
let s4_s = v(xdut.s4)
let mp_vdda = v(vdda)
let out_dc = v(out)
print s1_s s2_s s3_s s4_s mp_vdda out_dc
ac dec 50 1 10k
let g = db(v(out) / v(in))
wrdata ac.txt g
meas ac g_10 find g at=10
meas ac g_2k find g at=2000
let ref = g_10 - 3.0103
meas ac f3db_hz when g = ref
let atten_2k_db = g_10 - g_2k
let scale = 1e12 / (2 * pi * frequency)
let cg1 = abs(imag(i(v.xg.vc1))) * scale
let cg2 = abs(imag(i(v.xg.vc2))) * scale
let cg3 = abs(imag(i(v.xg.vc3))) * scale
let cg4 = abs(imag(i(v.xg.vc4))) * scale
let c_1 = real(cg1[0])
let c_2 = real(cg2[0])
let c_3 = real(cg3[0])
let c_4 = real(cg4[0])
print atten_2k_db c_1 c_2 c_3 c_4
.endc
.end
