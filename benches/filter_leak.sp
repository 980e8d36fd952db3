* Filter f-3dB and supply current with the kit's well-to-substrate diodes at each S
* Two copies of the extracted filter, each with its own supply,
* reference and load; the second has the kit's p-substrate diodes to the
* deep n-well and to the n-wells at each stage's source, sized from the
* drawn wells of stage_rise_filter and stage_fall_filter as in
* benches/stage_leak.sp (tests/checks/test_stage_leak.py holds both decks
* to the layout). Printed are the changes of f-3dB and of the current
* from VDDA, in percent.

.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1

* ---- Without the well diodes
VddA   vdda 0     {vdd}
IrefA  vdda ibias_a {ibias}
ClA    out_a 0    1p
XA     vdda 0 in out_a ibias_a  gmc_lpf4

* ---- With the well diodes at S of each stage
VddB   vddb 0     {vdd}
IrefB  vddb ibias_b {ibias}
ClB    out_b 0    1p
XB     vddb 0 in out_b ibias_b  gmc_lpf4
XD1    0 xb.s1  sky130_fd_pr__model__parasitic__diode_ps2dn  area=149.4 perim=56.9
D1     0 xb.s1  sky130_fd_pr__model__parasitic__diode_ps2nw  area=130.3 pj=167.9
XD2    0 xb.s2  sky130_fd_pr__model__parasitic__diode_ps2dn  area=233.6 perim=77.2
D2     0 xb.s2  sky130_fd_pr__model__parasitic__diode_ps2nw  area=135.9 pj=207.6
XD3    0 xb.s3  sky130_fd_pr__model__parasitic__diode_ps2dn  area=149.4 perim=56.9
D3     0 xb.s3  sky130_fd_pr__model__parasitic__diode_ps2nw  area=130.3 pj=167.9
XD4    0 xb.s4  sky130_fd_pr__model__parasitic__diode_ps2dn  area=233.6 perim=77.2
D4     0 xb.s4  sky130_fd_pr__model__parasitic__diode_ps2nw  area=135.9 pj=207.6

* ---- Input, shared
Vin    in 0       dc {vcm} ac 1

.control
op
let iq_a = -i(VddA)
let iq_b = -i(VddB)
let diq = 100 * (iq_b / iq_a - 1)
print iq_a iq_b diq
ac dec 50 1 10k
let ga = db(v(out_a) / v(in))
let gb = db(v(out_b) / v(in))
meas ac ga_10 find ga at=10
meas ac gb_10 find gb at=10
let ra = ga_10 - 3.0103
let rb = gb_10 - 3.0103
meas ac fa when ga = ra
meas ac fb when gb = rb
let df3db = 100 * (fb / fa - 1)
print df3db
.endc
.end
