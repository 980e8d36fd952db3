* Chain of the filter's mirrors, stages and capacitor groups, for the stage benches
* The chain is that of the filter: IBIAS into the NMOS mirror, whose
* third output feeds the PMOS mirror; the PMOS mirror's first output
* sources the rise stage through the meter Vir, the NMOS mirror's first
* output sinks the fall stage through Vif, and the fall stage takes the
* rise stage's output as its input. Groups T1 and T2 of the filter
* array load X of the rise and the fall stage. The stage benches read
* it with .include $ROOT/benches/stage_chain.spice.

.subckt stage_chain in vdda sr sf xr xf
Ib     vdda nin   {ibias}
XN     nin mf n2 feed 0   mirror_n_filter
XP     feed mr p2 vdda    mirror_p_filter
Vn2    n2 0       {vcm}
Vp2    p2 0       {vdd - 1.0}
XR     in xr vdda 0 sr    stage_rise_filter
XF     xr xf vdda 0 sf    stage_fall_filter
Vir    mr xr      0
Vif    xf mf      0
XC     xr xf t3 t3 0      caparray_filter
Vt3    t3 0       0
.ends stage_chain
