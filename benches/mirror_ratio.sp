* Mirror ratio: chained NMOS and PMOS mirrors of the filter at their working voltages
* IBIAS is sunk from VDDA into the NMOS mirror's input, whose third output
* feeds the PMOS mirror's input. NMOS outputs sit at VCM and PMOS outputs
* at VDDA - 1.0 V. Each figure is the error of an output current from its
* ratio times IBIAS, in percent. The feed carries four stage currents
* (feed_scale of sizing/size.tcl).

* ---- Supplies and bias
Vdd    vdda 0   {vdd}
Ib     vdda nin {ibias}
Vref   ref 0    {ibias}

* ---- Mirrors
XN     nin n1 n2 feed 0  mirror_n_filter
Vfeed  pin feed 0
XP     pin p1 p2 vdda    mirror_p_filter

* ---- Outputs at their working voltages
Vn1    n1 0  {vcm}
Vn2    n2 0  {vcm}
Vp1    p1 0  {vdd - 1.0}
Vp2    p2 0  {vdd - 1.0}

.control
op
let ideal = v(ref) / 3
let e_n1 = 100 * (-i(Vn1) / ideal - 1)
let e_n2 = 100 * (-i(Vn2) / ideal - 1)
let e_fd = 100 * (i(Vfeed) / (4 * ideal) - 1)
let e_p1 = 100 * (i(Vp1) / ideal - 1)
let e_p2 = 100 * (i(Vp2) / ideal - 1)
let worst = abs(e_n1)
foreach e e_n2 e_fd e_p1 e_p2
  if abs($e) > worst
    let worst = abs($e)
  end
end
print worst e_n1 e_n2 e_p1 e_p2
.endc
.end
