* Element pair at +1 mV and -1 mV across A and B, and its well diode at 0.9 V
* run.sp holds the models, .temp, gmin, the extracted pair wrapped as
* element (A B WELL VSS) and the parameters vstep, vwell, well_area (um2)
* and well_perim (um). Two copies of the pair take the two signs.
.include "run.sp"

* ---- Bias
* A and WELL sit at 0 V and VSS vwell below them, the front end's
* differences. At 0.9 V on the element ngspice resolves a source's
* current only to 1.7e-18 A, which is the whole current at tt, 27 C.
Vsub   vss 0    {-vwell}
Vend   a 0      0
Vwell  well 0   0
Vpos   bp 0     {vstep}
Vneg   bn 0     {-vstep}

* ---- Element pairs
XP     a bp well vss  element
XN     a bn well vss  element

* ---- Well diode, on its own source
Vdio   wd 0     0
Ddio   vss wd   sky130_fd_pr__model__parasitic__diode_ps2nw  area={well_area} pj={well_perim}

.control
op
let i_pos  = -i(vpos)
let i_neg  = i(vneg)
let i_well = -i(vdio)
print i_pos i_neg i_well
.endc
.end
