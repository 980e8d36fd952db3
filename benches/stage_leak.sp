* Stage poles and currents with the kit's well-to-substrate diodes at S, at 70 C
* Two copies of the chain of benches/stage_chain.spice, the second with
* the kit's p-substrate diodes to the deep n-well and to the n-wells at each
* stage's S, sized from the drawn wells of stage_rise_filter and
* stage_fall_filter (tests/checks/test_stage_leak.py holds these sizes
* equal to the layout). Areas are in um2 and perimeters in um, as the
* kit's 1 um scale reads them. Printed are the changes of each pole and
* stage current, in percent.

.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1

.include $ROOT/benches/stage_chain.spice

* ---- Supply and input, shared
Vdd    vdda 0     {vdd}
Vin    in 0       dc {vcm} ac 1

* ---- Without and with the well diodes
XA     in vdda sra sfa xra xfa  stage_chain
XB     in vdda srb sfb xrb xfb  stage_chain
XDR    0 srb  sky130_fd_pr__model__parasitic__diode_ps2dn  area=149.4 perim=56.9
DR     0 srb  sky130_fd_pr__model__parasitic__diode_ps2nw  area=130.3 pj=167.9
XDF    0 sfb  sky130_fd_pr__model__parasitic__diode_ps2dn  area=233.6 perim=77.2
DF     0 sfb  sky130_fd_pr__model__parasitic__diode_ps2nw  area=135.9 pj=207.6

.control
op
let di_r = 100 * (i(v.xb.vir) / i(v.xa.vir) - 1)
let di_f = 100 * (i(v.xb.vif) / i(v.xa.vif) - 1)
print di_r di_f
ac dec 40 0.1 100k
let ga = db(v(xra) / v(in))
let gb = db(v(xrb) / v(in))
let ha = db(v(xfa) / v(xra))
let hb = db(v(xfb) / v(xrb))
let ra = ga[0] - 3.0103
let rb = gb[0] - 3.0103
let sa = ha[0] - 3.0103
let sb = hb[0] - 3.0103
meas ac fra when ga = ra
meas ac frb when gb = rb
meas ac ffa when ha = sa
meas ac ffb when hb = sb
let df_r = 100 * (frb / fra - 1)
let df_f = 100 * (ffb / ffa - 1)
print df_r df_f
.endc
.end
