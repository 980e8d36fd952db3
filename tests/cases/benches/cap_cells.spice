* Extracted-form arrays for the tests of cap_hand.py: two 10 um units
* per filter group and one 5 um unit per small group, with wiring.
.subckt caparray_filter T1 T2 T3 T4 VSS
X0 T1 VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 T1 VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 T2 VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 T2 VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 T3 VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 T3 VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 T4 VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 T4 VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 T1 VSS 1e-14
Cw1 VSS T2 1e-14
Cw2 T3 VSS 1e-14
Cw3 T4 VSS 1e-14
Cw4 T1 T2 5e-15
.ends caparray_filter
.subckt caparray_small T1 T2 VSS
X0 T1 VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 T2 VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends caparray_small
