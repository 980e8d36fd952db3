* dr_headroom.sp  Device saturation margins under a 20 Hz sine
* ----------------------------------------------------------------------
* Probe deck, not a sign-off bench. It runs on the schematic
* (--schematic), because it reads device names, and takes the peak
* amplitude from the command line (--at amp=0.4647). Margins are taken
* over the four periods that the dr bench measures. BSIM4 gives the PMOS
* Vds and Vdsat as magnitudes.

* ---- Supply, reference, input and load
Vdd    vdda 0     {vdd}
Iref   vdda ibias {ibias}
Vin    in 0       dc {vcm} sin({vcm} {amp} 20)
Cl     out 0      1p
XDUT   vdda 0 in out ibias  gmc_lpf4

.control
* ---- Devices by role
* PMOS mirror outputs to x1 and x3 (unit, cascode), rise followers, fall
* diodes; NMOS mirror outputs to x2, OUT and feed, fall followers, rise
* diodes
set pfets = ( xp.xm3 xp.xc3 xp.xm5 xp.xc5 xs1.xp1 xs3.xp1 xs2.xp1 xs4.xp1 )
set nfets = ( xn.xm7 xn.xc7 xn.xm9 xn.xc9 xn.xm11 xn.xc11 xs2.xn1 xs4.xn1 xs1.xn1 xs3.xn1 )

save v(out) v(in) v(xdut.x1) v(xdut.x2) v(xdut.x3)
foreach dev $pfets
  save @m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
end
foreach dev $nfets
  save @m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
end
tran 50u 0.4 0 50u

* ---- Node extremes
let late = time ge 0.2 - 25u
let away = 1e3 * (1 - late)
let x1_max = vecmax(v(xdut.x1) * late)
let x3_max = vecmax(v(xdut.x3) * late)
let x2_min = vecmin(v(xdut.x2) + away)
let out_min = vecmin(v(out) + away)
let in_min = vecmin(v(in) + away)
print x1_max x3_max x2_min out_min in_min

* ---- Margins, Vds - Vdsat
let worst_margin_mv = 1e3
foreach dev $pfets
  let vds = @m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]
  let sat = @m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let vds_min = 1e3 * vecmin(vds + away)
  let margin = 1e3 * vecmin(vds - sat + away)
  let worst_margin_mv = min(worst_margin_mv, margin)
  echo "margin $dev: Vds down to $&vds_min mV, Vds - Vdsat down to $&margin mV"
end
foreach dev $nfets
  let vds = @m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let sat = @m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let vds_min = 1e3 * vecmin(vds + away)
  let margin = 1e3 * vecmin(vds - sat + away)
  let worst_margin_mv = min(worst_margin_mv, margin)
  echo "margin $dev: Vds down to $&vds_min mV, Vds - Vdsat down to $&margin mV"
end
print worst_margin_mv
.endc
.end
