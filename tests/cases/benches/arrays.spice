* Ideal stand-ins of the capacitor arrays for the bench tests
* Group capacitances cf1 to cf4 and cs1, cs2 in pF, set by the test.

.subckt caparray_filter T1 T2 T3 T4 VSS
C1    T1 VSS  {cf1 * 1e-12}
C2    T2 VSS  {cf2 * 1e-12}
C3    T3 VSS  {cf3 * 1e-12}
C4    T4 VSS  {cf4 * 1e-12}
.ends caparray_filter

.subckt caparray_small T1 T2 VSS
C1    T1 VSS  {cs1 * 1e-12}
C2    T2 VSS  {cs2 * 1e-12}
.ends caparray_small
