* run at tt, 3.3 V, 27 C
Vdd    vdda 0     {vdd}
Cl     out 0      1p
.end
