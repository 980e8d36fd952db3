* Filter power-up after extraction: VDDA ramp with a reference of real compliance
* VDDA ramps from 0 V to the corner's supply in 100 us. IBIAS is drawn
* by a PMOS device on VDDA, mirrored from a diode-connected one that a
* 240 MOhm resistor loads (about 10 nA at tt), as in the mirrors' own
* power-up bench, and IN sits at VCM. The settled operating point is
* taken first with VDDA at its supply, then the ramp is run for 30 ms
* with its output every 1 ms; both are written with every device
* current for benches/powerup_post.py.

* ---- Supply ramp and reference
Vdd    vdda 0     dc {vdd} pwl(0 0 100u {vdd})
XRD    gr gr vdda vdda     sky130_fd_pr__pfet_g5v0d10v5  w=4 l=4
Rref   gr 0       240Meg
XR     ibias gr vdda vdda  sky130_fd_pr__pfet_g5v0d10v5  w=4 l=4

* ---- Input and load
Vin    in 0       dc {vcm}
Cl     out 0      1p
XDUT   vdda 0 in out ibias  gmc_lpf4

.options savecurrents interp
.control
set filetype = ascii
op
write op.raw
tran 1m 30m 0 10u
write tran.raw
.endc
.end
