* Ideal stand-ins of the filter's mirrors for the bench tests
* Each stage output carries ibias/3 and the feed 4 ibias/3, times
* (1 + e/100); a stage output also carries a slope per volt away
* from its working voltage, a rise with time constant tau (none at
* tau = 0), and on OUT1 a dip or peak of bump_* percent inside the swing
* (NMOS at 0.65 V, PMOS 0.7 V below VDDA), flat for 30 mV either side and
* gone at 50 mV. The top is flat because ngspice's dc sweep gave a curved
* (Gaussian) top of 1.5 % as 1.556 %, where op gave 1.500 %. The test
* sets e_*, slope_*, tau_n, tau_p and bump_*.

.subckt mirror_n_filter IN OUT1 OUT2 OUT3 VSS
Rin   IN VSS   1Meg
B1    OUT1 VSS I = ibias/3 * (1 + e_n1/100) * (1 + slope_n * (v(OUT1, VSS) - vcm)) * (tau_n > 0 ? 1 - exp(-time/tau_n) : 1)
+                * (1 + bump_n/100 * max(0, min(1, (0.05 - abs(v(OUT1, VSS) - 0.65)) / 0.02)))
B2    OUT2 VSS I = ibias/3 * (1 + e_n2/100) * (1 + slope_n * (v(OUT2, VSS) - vcm)) * (tau_n > 0 ? 1 - exp(-time/tau_n) : 1)
B3    OUT3 VSS I = ibias * 4/3 * (1 + e_fd/100)
.ends mirror_n_filter

.subckt mirror_p_filter IN OUT1 OUT2 VDDA
Rin   VDDA IN  1Meg
B1    VDDA OUT1 I = ibias/3 * (1 + e_p1/100) * (1 + slope_p * (v(VDDA, OUT1) - 1.0)) * (tau_p > 0 ? 1 - exp(-time/tau_p) : 1)
+                 * (1 + bump_p/100 * max(0, min(1, (0.05 - abs(v(VDDA, OUT1) - 0.7)) / 0.02)))
B2    VDDA OUT2 I = ibias/3 * (1 + e_p2/100) * (1 + slope_p * (v(VDDA, OUT2) - 1.0)) * (tau_p > 0 ? 1 - exp(-time/tau_p) : 1)
.ends mirror_p_filter

* the reference device of the power-up bench: a plain resistor here
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1
R1    s d  1G
.ends sky130_fd_pr__pfet_g5v0d10v5
