* Group capacitance meter: a filter array with every pin on 1 V ac
* The current of Vc1 to Vc4 gives groups T1 to T4 their capacitance to
* VSS alone. The benches read it with .include $ROOT/benches/groups.spice.

.subckt cap_groups
XM     c1 c2 c3 c4 0      caparray_filter
Vc1    c1 0       dc 0 ac 1
Vc2    c2 0       dc 0 ac 1
Vc3    c3 0       dc 0 ac 1
Vc4    c4 0       dc 0 ac 1
.ends cap_groups
