* ----------------------------------------------------------------------
* other.spice  Netlist that holds another cell only
* ----------------------------------------------------------------------

.subckt gmc_lpf4 VDDA VSS IN OUT IBIAS
X1 x1 VSS sky130_fd_pr__cap_mim_m3_1 l=20.45 w=20.45
.ends gmc_lpf4
