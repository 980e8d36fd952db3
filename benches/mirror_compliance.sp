* Mirror compliance: outputs of the chained mirrors at the ends of their swing
* Each output current is taken at its working voltage (NMOS at VCM, PMOS
* at VDDA - 1.0 V) and at the end of its swing (NMOS at 0.4 V, PMOS at
* VDDA - 0.40 V). The figure is the larger change of the two, in percent.

* ---- Supplies and bias
Vdd    vdda 0   {vdd}
Ib     vdda nin {ibias}

* ---- Mirrors
XN     nin n1 n2 feed 0  mirror_n_filter
XP     feed p1 p2 vdda   mirror_p_filter

* ---- Outputs: OUT1 of each mirror swept, OUT2 at its working voltage
Vn1    n1 0  {vcm}
Vn2    n2 0  {vcm}
Vp1    p1 0  {vdd - 1.0}
Vp2    p2 0  {vdd - 1.0}

.control
op
let in_work = -i(Vn1)
let ip_work = i(Vp1)
let p_top = v(vdda) - 0.4
set in_work = $&in_work
set ip_work = $&ip_work
alter Vn1 dc = 0.4
alter Vp1 dc = $&p_top
op
let n_pct = 100 * (-i(Vn1) / $in_work - 1)
let p_pct = 100 * (i(Vp1) / $ip_work - 1)
echo "compliance (%): nmos at 0.4 V $&n_pct, pmos at VDDA - 0.4 V $&p_pct"
let worst = abs(n_pct)
if abs(p_pct) > worst
  let worst = abs(p_pct)
end
print worst
.endc
.end
