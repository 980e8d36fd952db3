* Capacitance of one sky130_fd_pr__cap_mim_m3_1 unit at 1 kHz
* The top plate is driven by 1 V ac with the bottom plate grounded, so
* the source current is j 2 pi f C. run.sp holds the models with their
* capacitor corner and the parameters w and l.
.include "run.sp"

Vac   top 0  dc 0 ac 1
X1    top 0  sky130_fd_pr__cap_mim_m3_1  w={w} l={l}

.control
ac lin 1 1k 1k
let cap = abs(imag(i(Vac))) / (2 * pi * 1k)
print cap
.endc
.end
