* Mirror power-up: chained mirrors under a VDDA ramp with a real reference
* VDDA ramps from 0 V to the corner's supply in 100 us. IBIAS comes from
* a PMOS device on VDDA, mirrored from a diode-connected one that a
* 240 MOhm resistor loads (about 10 nA at tt), so the reference rises
* with VDDA and has the compliance of a real device. The figure is the
* worst output's distance, 10 ms after the ramp, from its value at 30 ms,
* in percent.

* ---- Supply ramp and reference
Vdd    vdda 0   pwl(0 0 100u {vdd})
XRD    gr gr vdda vdda   sky130_fd_pr__pfet_g5v0d10v5  w=4 l=4
Rref   gr 0     240Meg
XR     nin gr vdda vdda  sky130_fd_pr__pfet_g5v0d10v5  w=4 l=4

* ---- Mirrors
XN     nin n1 n2 feed 0  mirror_n_filter
XP     feed p1 p2 vdda   mirror_p_filter

* ---- Outputs at their working voltages; the PMOS ones follow VDDA
Vn1    n1 0     {vcm}
Vn2    n2 0     {vcm}
Vm1    p1 b1    0
Vm2    p2 b2    0
B1     b1 0     v = max(v(vdda) - 1.0, 0)
B2     b2 0     v = max(v(vdda) - 1.0, 0)

.control
tran 10u 30.1m
let settle = 10.1m
meas tran n1_a find i(Vn1) at=settle
meas tran n2_a find i(Vn2) at=settle
meas tran p1_a find i(Vm1) at=settle
meas tran p2_a find i(Vm2) at=settle
meas tran n1_b find i(Vn1) at=30m
meas tran n2_b find i(Vn2) at=30m
meas tran p1_b find i(Vm1) at=30m
meas tran p2_b find i(Vm2) at=30m
let e_n1 = 100 * abs(n1_a / n1_b - 1)
let e_n2 = 100 * abs(n2_a / n2_b - 1)
let e_p1 = 100 * abs(p1_a / p1_b - 1)
let e_p2 = 100 * abs(p2_a / p2_b - 1)
let worst = e_n1
foreach e e_n2 e_p1 e_p2
  if $e > worst
    let worst = $e
  end
end
echo "final currents (A): n1 $&n1_b n2 $&n2_b p1 $&p1_b p2 $&p2_b"
print worst
.endc
.end
