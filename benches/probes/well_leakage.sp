* well_leakage.sp  Well-to-substrate diode leakage of one stage at 70 C
* ----------------------------------------------------------------------
* Probe deck, not a sign-off bench: ideal sources, drawn areas assumed.
* The deep n-well island of the NMOS and the n-well island of the PMOS
* are both tied to the stage's source node S. Areas are an upper bound
* for one stage (plan budget about 1000 um2 with its rings). Areas are
* in um2 and perimeters in um, which the kit's 1 um scale reads.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1
.temp 70

* ---- Islands at S, reverse-biased against the substrate --------------
VS    s    0    2.5
XDNW  0    s    sky130_fd_pr__model__parasitic__diode_ps2dn area=300 perim=70
DNW   0    s    sky130_fd_pr__model__parasitic__diode_ps2nw area=200 pj=60

.control
set noaskquit
op
let ileak = -i(VS)
print ileak
let share_pct = 100 * ileak / 3.33e-9
print share_pct
quit
.endc
.end
