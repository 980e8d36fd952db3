* Mirror compliance: outputs of the chained mirrors over their whole swing
* Each output current is taken at its working voltage (NMOS at VCM, PMOS
* at VDDA - 1.0 V), then swept in steps of 10 mV to the end of its swing
* (NMOS down to 0.4 V, PMOS up to VDDA - 0.40 V). The figure is the
* largest change from the working value at any step of either sweep, in
* percent, so a dip inside the swing counts as well as its end.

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
* ---- working values
op
let in_work = -i(Vn1)
let ip_work = i(Vp1)
let n_from  = v(n1)
let p_from  = v(p1)
let p_to    = v(vdda) - 0.4
set in_work = $&in_work
set ip_work = $&ip_work
set n_from  = $&n_from
set p_from  = $&p_from
set p_to    = $&p_to

* ---- NMOS output from 0.4 V up to VCM
dc Vn1 0.4 $n_from 0.01
let n_dev = 100 * abs(-i(Vn1) / $in_work - 1)
let n_pct = vecmax(n_dev)
set n_pct = $&n_pct

* ---- PMOS output from its working voltage up to VDDA - 0.40 V
dc Vp1 $p_from $p_to 0.01
let p_dev = 100 * abs(i(Vp1) / $ip_work - 1)
let p_pct = vecmax(p_dev)
set p_pct = $&p_pct

echo "compliance (%): nmos down to 0.4 V $n_pct, pmos up to VDDA - 0.4 V $p_pct"
let worst = $n_pct
if $p_pct > $n_pct
  let worst = $p_pct
end
print worst
.endc
.end
