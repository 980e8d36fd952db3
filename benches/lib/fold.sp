* Fold: folded PMOS pairs against the unfolded fingers of their dicts
* Two extracted pairs whose fingers the library folds, one exactly (100 um
* into four of 25 um) and one rounded to the grid (49.575 um into two of
* 24.79 um), carry the current of the kit devices that their dicts give.
* Sources sit on VDDA, gates 1.5 V below it and drains at 1.0 V. Each
* figure is a device's current against its unfolded reference, in percent.

* ---- Supply and bias
Vdd    vdda 0   {vdd}
Vg     g    0   {vdd - 1.5}

* ---- Folded pairs, drains held at 1.0 V
XW     wa g wb g vdda vdda   ext_pair_wide_ntap
Vwa    wa 0 1.0
Vwb    wb 0 1.0
XR     ra g rb g vdda vdda   draw_pair_11
Vra    ra 0 1.0
Vrb    rb 0 1.0

* ---- Unfolded references: the two fingers of 100 um by 20 um
XW1    wr g vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=100 L=20
XW2    wr g vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=100 L=20
Vwr    wr 0 1.0

* ---- Unfolded references: the twelve fingers of 49.575 um by 0.8 um
XR1    rr g vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=49.575 L=0.8
XR2    rr g vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=49.575 L=0.8
XR3    rr g vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=49.575 L=0.8
XR4    rr g vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=49.575 L=0.8
XR5    rr g vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=49.575 L=0.8
XR6    rr g vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=49.575 L=0.8
XR7    rr g vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=49.575 L=0.8
XR8    rr g vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=49.575 L=0.8
XR9    rr g vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=49.575 L=0.8
XR10   rr g vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=49.575 L=0.8
XR11   rr g vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=49.575 L=0.8
XR12   rr g vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=49.575 L=0.8
Vrr    rr 0 1.0

.control
op
let e_wa = 100 * (i(Vwa) / i(Vwr) - 1)
let e_wb = 100 * (i(Vwb) / i(Vwr) - 1)
let e_ra = 100 * (i(Vra) / i(Vrr) - 1)
let e_rb = 100 * (i(Vrb) / i(Vrr) - 1)
let i_wide_ua = 1e6 * i(Vwr)
let i_round_ua = 1e6 * i(Vrr)
let worst = abs(e_wa)
foreach e e_wb e_ra e_rb
  if abs($e) > worst
    let worst = abs($e)
  end
end
print worst e_wa e_wb e_ra e_rb i_wide_ua i_round_ua
.endc
.end
